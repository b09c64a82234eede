"""Threshold offsets for the mismatch runs"""

import numpy as np

# The specification's mismatch, a threshold offset a device instance whatever its fin count
SIGMA_VT = 0.012


class MismatchError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with every continuation line joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(text):
    """Each subcircuit of a netlist as its list of lines, from .subckt to .ends."""
    found, name, body = {}, None, []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1], [line]
        elif words and words[0].lower() == ".ends" and name:
            found[name] = body + [line]
            name = None
        elif name:
            body.append(line)
    return found


def offset_line(line, shift):
    """A transistor line with its comment dropped and a delvtrand offset added."""
    code = line.partition("$")[0].rstrip()
    if "delvtrand" in code.lower():
        raise MismatchError(f"transistor already carries an offset: {code}")
    return f"{code} delvtrand={shift:.6g}"


def offset_copy(body, new_name, rng, sigma=SIGMA_VT):
    """A subcircuit renamed to new_name with an offset drawn from rng on every transistor (none without rng)."""
    out, devices = [], 0
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
        elif words and words[0][0] in "Nn":
            out.append(offset_line(line, rng.normal(0.0, sigma) if rng is not None else 0.0))
            devices += 1
        else:
            out.append(line)
    return "\n".join(out), devices


def seeded_netlist(text, blocks, seed, sigma=SIGMA_VT):
    """The netlist with an offset on every transistor of the named subcircuits, drawn for the seed.

    Every other line is kept as it is, and the subcircuits keep their names, so a deck that
    holds one instance of each takes the copy in place of the netlist. Seed 0 gives the
    nominal netlist with zero offsets. Returns the text and the transistor count of each block.
    """
    rng = np.random.default_rng(seed) if seed else None
    counts = {name: 0 for name in blocks}
    out, inside = [], None
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in counts else None
        elif head == ".ends":
            inside = None
        elif inside and head[:1] == "n":
            line = offset_line(line, rng.normal(0.0, sigma) if rng is not None else 0.0)
            counts[inside] += 1
        out.append(line)
    empty = [name for name, count in counts.items() if count == 0]
    if empty:
        raise MismatchError(f"no transistor found in subcircuit {', '.join(empty)}")
    return "\n".join(out) + "\n", counts
