"""Replica amplifier loop gain"""

import argparse
import dataclasses
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sdpll import decks, fitting, spice

CELLS = 32
BANDS = (0, 15)

# Each amplifier by the node its input pair senses and the node it drives
AMPLIFIERS = {"band": ("vbrep", "vband"), "cell": ("vcrep", "vcell")}

# AC sweep
START_HZ = 1e4
STOP_HZ = 1e11
POINTS_PER_DECADE = 50


class LoopError(ValueError):
    """A loop gain record that cannot be read, or one without a unity-gain crossing."""


@dataclass
class Margin:
    amplifier: str
    band: int
    margin_deg: float
    crossover_hz: float
    low_gain: float = math.nan
    rail: float = math.nan


def log(message):
    print(f"replica loop: {message}", file=sys.stderr, flush=True)


# Phase margin from a loop gain record

def phase_margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain.

    loop is the loop gain over frequency with the feedback sign taken out, so that it is
    positive and real at low frequency. Where the magnitude falls through unity more than
    once, the smallest margin is returned with its crossing.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        loop = np.asarray(loop, dtype=complex)
    except (TypeError, ValueError):
        raise LoopError("frequency and loop gain must be numeric") from None
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise LoopError(f"frequency {frequency.shape} and loop gain {loop.shape} must be equal arrays of 3 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("frequency or loop gain holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rise at every point")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")

    # Low-frequency sign
    # A loop gain that starts near 180 degrees is positive feedback, or a record whose sign was
    # not taken out, and would give a margin off by 180 degrees.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise LoopError(f"loop gain starts at {phase[0]:.1f} degrees, not near 0: positive feedback or a sign error")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, under unity from the start")

    # Unity crossings downward, interpolated in log frequency and log magnitude
    level = np.log(magnitude)
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError(f"loop gain stays above unity up to {frequency[-1]:.3g} Hz "
                        f"(|T| = {magnitude[-1]:.3g} there)")
    margins = []
    for index in falls:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, float(np.exp(log_f))))
    margin, crossover = min(margins)
    return float(margin), crossover


def worst(margins):
    """The smallest margin of several Margin records."""
    margins = list(margins)
    if not margins:
        raise LoopError("no margins to compare")
    if any(not math.isfinite(item.margin_deg) for item in margins):
        raise LoopError("a margin is not a finite number")
    return min(margins, key=lambda item: item.margin_deg)


def read_loop(path):
    """Frequency and complex loop gain as wrdata writes one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise LoopError(f"{path}: {failure}") from None
    if data.shape[1] != 3 or data.shape[0] < 3:
        raise LoopError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not frequency, real and imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Netlist with the injection sources

def subckt_span(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return found.span()


def injected_bias(text, sense):
    """The netlist with the two injection sources of Tian's method at the gate of the amplifier sensing sense.

    The gate side draws only capacitive current, so the voltage injection alone is within a
    few degrees of the loop gain and the current injection corrects for that gate's load. The
    sources carry no DC, so every operating point stays in place. The sensing devices are
    found by their gate node, which holds when the input pair is split into unit instances.
    """
    start, end = subckt_span(text, "bias")
    block = re.sub(r"\n\+", " ", text[start:end])
    gate_side = f"{sense}_gate"
    if re.search(rf"\b({gate_side}|vloop_inject|iloop_inject)\b", block, flags=re.IGNORECASE):
        raise spice.SimulationError(f"the bias already uses the name {gate_side}, Vloop_inject or Iloop_inject")
    lines = block.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "x" and sense in (word.lower() for word in words[1:]):
            raise spice.SimulationError(f"the bias's instance {words[0]} is on {sense}, and its gates cannot be found")
        if len(words) >= 5 and words[0][0].lower() in "nm" and words[2].lower() == sense:
            words[2] = gate_side
            lines[index] = " ".join(words)
            moved += 1
    if moved == 0:
        raise spice.SimulationError(f"no transistor in the bias has its gate on {sense}")
    tail = lines.pop()
    lines += [f"Vloop_inject {gate_side} {sense} dc 0 ac 1",
              f"Iloop_inject 0 {sense} dc 0 ac 0",
              tail]
    return text[:start] + "\n".join(lines) + text[end:], moved


def tian_loop(voltage_ratio, current_ratio):
    """Loop gain from Tian's two injections, each ratio taken with the loop's sign removed.

    voltage_ratio is -v(sense side)/v(gate side) with the series source driven, and
    current_ratio is the current into the sense side over that into the gate side with the
    shunt source driven.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def resized(text, node, value):
    """The netlist with the bias's capacitors from node to vdd replaced by one of value (SPICE text)."""
    start, end = subckt_span(text, "bias")
    lines = re.sub(r"\n\+", " ", text[start:end]).splitlines()
    kept = [line for line in lines
            if not (line[:1].lower() == "c" and len(line.split()) >= 4
                    and {word.lower() for word in line.split()[1:3]} == {node, "vdd"})]
    if len(kept) == len(lines):
        raise spice.SimulationError(f"no capacitor from {node} to vdd in the bias")
    kept.insert(-1, f"C{node}_sized {node} vdd {{{value}*cscale}}")
    return text[:start] + "\n".join(kept) + text[end:]


def element_nodes(words):
    """Nodes of a transistor, resistor or capacitor line; None for any other element."""
    kind = words[0][0].lower()
    if kind in "nm" and len(words) >= 6:
        return [word.lower() for word in words[1:5]]
    if kind in "rc" and len(words) >= 4:
        return [word.lower() for word in words[1:3]]
    return None


def ring_branches(text):
    """The ring's cell branches as a subcircuit of their own, with the ring's ports.

    A branch is every transistor gated by vcell with whatever hangs on its inner nodes (the
    switch and the wire loads), found by node so that split or renamed devices still load vcell.
    A resistor or capacitor on vcell itself is kept too.
    """
    start, end = subckt_span(text, "ring")
    lines = re.sub(r"\n\+", " ", text[start:end]).splitlines()
    header, body = lines[0].split(), [line.split("$")[0] for line in lines[1:-1]]
    ports = {word.lower() for word in header[2:] if "=" not in word}
    if not {"iband", "vcell", "vdd", "vss"} <= ports:
        raise spice.SimulationError("the ring has no iband, vcell, vdd or vss port")

    # Sources on vcell and their inner nodes
    inner = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nodes = element_nodes(words)
        if nodes is None and "vcell" in (word.lower() for word in words[1:]):
            raise spice.SimulationError(f"the ring's line {words[0]} touches vcell and is no transistor")
        if nodes and words[0][0].lower() in "nm" and nodes[1] == "vcell":
            inner |= set(nodes) - ports
    if not inner:
        raise spice.SimulationError("no transistor in the ring has its gate on vcell")

    # Every element on vcell or those nodes, which must reach nothing but the ring's ports
    kept, used = [], set()
    for line in body:
        words = line.split()
        nodes = element_nodes(words) if words and words[0][0] not in "*." else None
        if not (nodes and set(nodes) & (inner | {"vcell"})):
            continue
        if not set(nodes) <= inner | ports:
            raise spice.SimulationError(f"the ring's line {words[0]} joins a cell branch to another inner node")
        kept.append(" ".join(words))
        used |= set(nodes) & ports
    order = [word.lower() for word in header[2:] if word.lower() in used]
    return [f".subckt ring_branches {' '.join(order)}", *kept, ".ends ring_branches"], order


# AC runs of one loop

def loop_deck(corner, band, rail, nodeset):
    """Bias alone with the rail held at rail and the cell branches at mid-code on vcell."""
    vdd = corner.vdd
    ports = decks.netlist_ports(corner)
    lines, branch_ports = ring_branches(Path(corner.netlist).read_text())
    driven = {f"b{cell}" for cell in range(1, CELLS + 1)} | {"iband", "vcell", "vdd", "vss"}
    if not set(branch_ports) <= driven:
        raise spice.SimulationError(f"the cell branches use ring ports {sorted(set(branch_ports) - driven)}, "
                                    f"which the deck does not drive")
    lines += [f".param vdd={vdd}", "Vdd vdd 0 {vdd}",
              *fitting.bias_lines(ports, band),
              "Xbranches " + " ".join("0" if port == "vss" else port for port in branch_ports) + " ring_branches",
              f"Vrail iband 0 {rail:.5f}",
              "Cw_vcell vcell 0 {1f*wire_scale}",
              "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
              "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
              "Cw_icp1 icp1 0 {1f*wire_scale}",
              "Cw_icp2 icp2 0 {1f*wire_scale}",
              ".option rshunt=1e12"]

    # Cells 1 to 16 on
    for cell in range(1, CELLS + 1):
        lines += [f"Vb{cell} bsrc{cell} 0 {0 if cell <= CELLS // 2 else vdd}",
                  f"Rb{cell} bsrc{cell} b{cell} 1k",
                  f"Cw_b{cell} b{cell} 0 {{2f*wire_scale}}"]
    lines.append(nodeset)
    return lines


def loop_gain(corner, amplifier, band, rail, workdir, nodeset=None):
    """Loop gain of one replica amplifier: (frequency, complex gain, phase margin, crossover, input devices).

    corner.netlist is the netlist run; nodeset, when given, is the bias's own operating point.
    """
    sense, _ = AMPLIFIERS[amplifier]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    nodeset = nodeset or fitting.bias_nodeset(corner, band, rail, workdir / "bias_point")
    text, moved = injected_bias(Path(corner.netlist).read_text(), sense)
    netlist = workdir / "injected.spice"
    netlist.write_text(text)
    injected = dataclasses.replace(corner, netlist=netlist)

    # Voltage injection, then current injection
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    body = "\n".join(loop_deck(injected, band, rail, nodeset)) + "\n" + spice.control(
        sweep,
        f"let voltage_ratio = -v(xbias.{sense})/v(xbias.{sense}_gate)",
        "wrdata voltage.txt voltage_ratio",
        "alter @v.xbias.vloop_inject[acmag]=0",
        "alter @i.xbias.iloop_inject[acmag]=1",
        sweep,
        "let gate_current = -i(v.xbias.vloop_inject)",
        "let current_ratio = (1 - gate_current)/gate_current",
        "wrdata current.txt current_ratio")
    spice.run(spice.deck(injected, f"* replica loop, {amplifier} amplifier, band {band}", body),
              "loop", workdir, expect=["voltage.txt", "current.txt"])
    frequency, voltage_ratio = read_loop(workdir / "voltage.txt")
    current_frequency, current_ratio = read_loop(workdir / "current.txt")
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise LoopError(f"{workdir}: the two injection runs have different frequencies")
    gain = tian_loop(voltage_ratio, current_ratio)
    margin, crossover = phase_margin(frequency, gain)
    return frequency, gain, margin, crossover, moved


def phase_margins(corner, rail_by_band, bands=BANDS, netlist=None, workers=2, progress=log):
    """Phase margin of both replica amplifiers at each band: (worst Margin, every Margin).

    rail_by_band gives the ring's running rail voltage at each band; netlist, when given,
    replaces the corner's leaf netlist.
    """
    if netlist is not None:
        corner = dataclasses.replace(corner, netlist=Path(netlist))
    missing = [band for band in bands if band not in rail_by_band]
    if missing:
        raise LoopError(f"no rail voltage for bands {missing}")
    root = Path(tempfile.mkdtemp(prefix="replica_loop_", dir=corner.workdir))
    progress(f"corner {corner.name}, bias alone with the rail held at its running voltage and the cells "
             f"at mid-code on vcell, Tian's injections at each amplifier's input gate, netlist {corner.netlist}")

    # One operating point a band, shared by both amplifiers
    nodesets = {band: fitting.bias_nodeset(corner, band, rail_by_band[band], root / f"band{band:02d}_point")
                for band in bands}

    def one(job):
        amplifier, band = job
        rail = rail_by_band[band]
        frequency, gain, margin, crossover, moved = loop_gain(
            corner, amplifier, band, rail, root / f"{amplifier}_band{band:02d}", nodesets[band])
        low_gain = float(abs(gain[0]))
        sense, driven = AMPLIFIERS[amplifier]
        progress(f"band {band}, {amplifier} amplifier ({moved} input gate{'' if moved == 1 else 's'} on {sense}, "
                 f"output {driven}), "
                 f"rail {rail:.4f} V: phase margin "
                 f"{margin:.1f} deg at {crossover / 1e6:.1f} MHz, loop gain {20 * math.log10(low_gain):.1f} dB "
                 f"at {frequency[0]:.3g} Hz")
        return Margin(amplifier, band, margin, crossover, low_gain, rail)

    jobs = [(amplifier, band) for band in bands for amplifier in AMPLIFIERS]
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        margins = list(pool.map(one, jobs))
    least = worst(margins)
    progress(f"worst phase margin {least.margin_deg:.1f} deg, {least.amplifier} amplifier at band {least.band}, "
             f"crossover {least.crossover_hz / 1e6:.1f} MHz")
    return least, margins


def main():
    parser = argparse.ArgumentParser(prog="replica_loop")
    parser.add_argument("--rail", action="append", required=True, metavar="BAND:VOLTS",
                        help="ring's running rail voltage at a band, once for each band run")
    parser.add_argument("--cvcell", help="Cvcell in a scratch copy of the netlist, for example 2p (times cscale)")
    parser.add_argument("--cvband", help="Cvband in a scratch copy of the netlist, for example 12p (times cscale)")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs, 1 or 2")
    options, rest = parser.parse_known_args()
    corner = spice.corner_from_environment("replica_loop", rest)
    try:
        rails = {int(band): float(volts) for band, volts in (item.split(":") for item in options.rail)}
    except ValueError:
        raise SystemExit(f"replica_loop: --rail takes BAND:VOLTS, not {options.rail}") from None
    netlist = None
    if options.cvcell or options.cvband:
        text = Path(corner.netlist).read_text()
        for node, value in (("vcell", options.cvcell), ("vband", options.cvband)):
            if value:
                text = resized(text, node, value)
        tag = "_".join(f"{node}{value}" for node, value in (("cvcell", options.cvcell), ("cvband", options.cvband))
                       if value)
        netlist = Path(corner.workdir) / f"cells_{tag}.spice"
        netlist.write_text(text)
        log(f"scratch netlist {netlist}: " + ", ".join(
            f"{name} {value}*cscale" for name, value in (("Cvcell", options.cvcell), ("Cvband", options.cvband))
            if value))
    least, margins = phase_margins(corner, rails, tuple(sorted(rails)), netlist, options.workers)
    for item in margins:
        print(f"phase_margin_deg_{item.amplifier}_band{item.band} = {item.margin_deg:.2f}")
        print(f"crossover_mhz_{item.amplifier}_band{item.band} = {item.crossover_hz / 1e6:.2f}")
    print(f"phase_margin_deg = {least.margin_deg:.2f}")


if __name__ == "__main__":
    main()
