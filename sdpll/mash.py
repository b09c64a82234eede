"""MASH 1-1 and divider control words"""

import numpy as np

FRAC_BITS = 24
FRAC_ONE = 1 << FRAC_BITS


def frac_word(frac):
    """24-bit word of a fraction in [0, 1)."""
    word = int(round(frac * FRAC_ONE))
    if not 0 <= word < FRAC_ONE:
        raise ValueError(f"fraction {frac} outside [0, 1)")
    return word


def mash11(words, acc1=0, acc2=0, carry2=0):
    """Offsets -1..+2 of a MASH 1-1, one per divider cycle, for a word per cycle."""
    out = np.empty(len(words), dtype=int)
    for index, word in enumerate(words):
        acc1 += int(word)
        carry1 = acc1 >> FRAC_BITS
        acc1 &= FRAC_ONE - 1
        acc2 += acc1
        carry_new = acc2 >> FRAC_BITS
        acc2 &= FRAC_ONE - 1
        out[index] = carry1 + carry_new - carry2
        carry2 = carry_new
    return out


def moduli(frac, cycles):
    """Divider moduli 14..17 for a constant fraction: 15 plus the MASH offset."""
    return 15 + mash11([frac_word(frac)] * cycles)


def control_word(modulus):
    """(p[3:0], ext) for a modulus: 8..15 use three cells, 16..31 use four."""
    if 8 <= modulus <= 15:
        return modulus - 8, 1
    if 16 <= modulus <= 31:
        return modulus - 16, 0
    raise ValueError(f"modulus {modulus} outside 8..31")
