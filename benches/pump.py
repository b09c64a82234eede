#!/usr/bin/env python3
"""Storage pump bench"""

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import measure, model, spice  # noqa: E402
from sdpll.mismatch import SIGMA_VT, offset_copy, subcircuits  # noqa: E402,F401

T_REF = 4e-9
EDGE = 15e-12
SOURCE_OHMS = 1000
SEEDS = tuple(range(1, 31))
WORKERS = 1
BAND_MID = 8
OTHER_CELLS = 30
# Gate capacitance per fin at l = 20 nm, and the bias-line load of one cell with its long bleed devices
GATE_FF_PER_FIN = 0.042
CELL_VBN2_FF = 5.3
CELL_VBP2_FF = 13.3
RAIL_VOLTS = 0.37
MAX_STEP = 500e-12
ENABLE_AT = 0.1e-9
SAMPLE_LEAD = 0.3e-9
FIRST_EDGE = 0.6e-9
COARSE_PS = (32, 24, 18, 14, 10, 6, 2, -2, -6, -10, -14, -18, -24, -32)
FINE_SPAN_PS = 6
INWARD_STEP_PS = 3
RETRIES = 3
SEED_STEPS = 6
BISECT_PS = 1.5
RETRY_STEPS_PS = (4, 10)
TOP_NETS = ("ref", "fb", "en", "up", "upb", "dn", "dnb", "icp2", "upc", "dncb", "vbp2", "vbn2")
PFD_NETS = ("up", "upb", "dn", "dnb")
REST_NETS = PFD_NETS + ("upc", "dncb")

# Integrating cells: one on each side of its threshold, as b / vdd
CELLS = {"above": 0.45 / 0.70, "below": 0.25 / 0.70}
CELL_RAILS = {"above": 1, "below": -1}


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


class MeasureError(ValueError):
    pass


# Measurement

def checked_pairs(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError(f"need matching offsets and charges, got {offsets.shape} and {charges.shape}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offset or charge not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("repeated offset")
    return offsets, charges


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle crosses zero, by linear interpolation.

    Exactly one sign change is accepted, so a charge that never crosses or
    crosses twice is an error rather than a guess."""
    offsets, charges = checked_pairs(offsets, charges)
    signs = np.sign(charges)
    exact = np.flatnonzero(signs == 0)
    if exact.size == 1:
        return float(offsets[exact[0]])
    flips = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if exact.size or flips.size != 1:
        raise MeasureError(f"{flips.size} sign changes and {exact.size} zeros between "
                           f"{offsets[0]:g} and {offsets[-1]:g}, need exactly one crossing")
    k = flips[0]
    x0, x1, y0, y1 = offsets[k], offsets[k + 1], charges[k], charges[k + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def slope(offsets, charges):
    """Least-squares slope of charge over offset."""
    offsets, charges = checked_pairs(offsets, charges)
    return float(np.polyfit(offsets, charges, 1)[0])


def worst(values):
    """Key and value of the largest magnitude."""
    if not values:
        raise MeasureError("no values to pick from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"value for {key} is {value}")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def cycle_changes(wave, nets, edges, period, lead):
    """Change of each net over each period, sampled from a time lead ahead of each edge."""
    changes = {net: [] for net in nets}
    for edge in edges:
        first, last = edge - lead, edge - lead + period
        if first < wave["time"][0] or last > wave["time"][-1]:
            raise MeasureError(f"edge at {edge:.4g} s is not inside the wave")
        for net in nets:
            v0 = np.interp(first, wave["time"], wave[net])
            v1 = np.interp(last, wave["time"], wave[net])
            changes[net].append(v1 - v0)
    return {net: np.array(values) for net, values in changes.items()}


# Netlist with threshold offsets

def netlist_copy(source, path, seed):
    """The bench's own instances, each a subcircuit copy with offsets drawn for the seed."""
    blocks = subcircuits(Path(source).read_text())
    rng = np.random.default_rng(seed) if seed else None
    parts, devices = [], 0
    for name, copies in (("pfd", 1), ("cp2", 1), ("bias", 1), ("storage_cell", len(CELLS))):
        if name not in blocks:
            raise MeasureError(f"no subcircuit {name} in {source}")
        for index in range(copies):
            text, count = offset_copy(blocks[name], f"{name}_{index}", rng)
            parts.append(text)
            devices += count
    Path(path).write_text("\n\n".join(parts) + "\n")
    return devices


# Deck

def clock_pwl(rises, falls, vdd):
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def schedule(offsets_ps):
    """Rises of ref and fb, their common falls and the starts of the measured cycles."""
    cycles = FIRST_EDGE + T_REF * np.arange(len(offsets_ps))
    fb = cycles + np.array(offsets_ps, dtype=float) * 1e-12
    return cycles, fb, cycles + T_REF / 2, cycles


def initial_conditions(start, held_nodes=None):
    """.nodeset cards from the seed's own operating point, and .ic cards that hold each cell at its
    level and each of held_nodes at its given value.

    A uic start was tried and is not used. It leaves the devices' internal nodes at zero, and the
    cell above its threshold then lost its bleed for more than 50 ns."""
    if not start:
        raise MeasureError("no operating point to start from")
    held_nodes = held_nodes or {}
    cards = [f"v({node})={volts:.6g}" for node, volts in sorted(start.items())
             if not node.startswith("b_") and node not in held_nodes]
    held = [f"v({node})={volts:.6g}" for node, volts in sorted(start.items()) if node.startswith("b_")]
    held += [f"v({node})={volts:.6g}" for node, volts in sorted(held_nodes.items())]
    lines = [".nodeset " + " ".join(cards[k:k + 6]) for k in range(0, len(cards), 6)]
    return "\n".join(lines + [".ic " + " ".join(held)])


def ring_branch(tag, rail):
    """The ring's branch switch and source of one cell, as the load on its b line."""
    return [f"Nswitch_{tag} cm_{tag} b_{tag} vdd vdd pmos_lvt l=40n nfin=24 $ the ring's Nswitch",
            f"Nsource_{tag} {rail} vcell cm_{tag} vdd pmos_slvt l=40n nfin=4 $ the ring's Nsource",
            f"Cw_cm_{tag} cm_{tag} vss {{0.15f*wire_scale}}"]


def bench_body(corner, ref_edges, fb_edges, falls, start, rest=None):
    vdd = corner.vdd
    cells = []
    for index, name in enumerate(CELLS):
        cells += [f"Xcell_{name} vdd vss a_{name} b_{name} upc dncb vbp2 vbn2 vss vss vdd vss "
                  f"storage_cell_{index}",
                  f"Cw_b_{name} b_{name} vss {{2f*wire_scale}}",
                  f"Cw_a_{name} a_{name} vss {{1f*wire_scale}}"]
        cells += ring_branch(name, "rail")
    trims = " ".join("vdd" if (model.CP2_NOMINAL >> bit) & 1 else "vss" for bit in range(4))

    # Release the PFD's reset, or start it at rest from the nodes it reached after the release
    enable = f"PWL(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd})" if rest is None else f"{vdd}"
    held = {node: volts for node, volts in (rest or {}).items() if node != "en"}
    return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* Reference and feedback through the source impedance, falling together to save time steps
Vref ref_src 0 {clock_pwl(ref_edges, falls, vdd)}
Rref ref_src ref {SOURCE_OHMS}
Vfb fb_src 0 {clock_pwl(fb_edges, falls, vdd)}
Rfb fb_src fb {SOURCE_OHMS}
Ven en_src 0 {enable}
Ren en_src en {SOURCE_OHMS}

* PFD and storage pump, with the bias output current from this seed's operating point
Xpfd ref fb en up upb dn dnb vdd vss pfd_0
Xcp2 up upb dn dnb {trims} icp2 upc dncb vbp2 vbn2 vdd vss cp2_0
Iicp2 icp2 vss {start["icp2_amps"]:.6e}

* Gate loads, as capacitors because a transistor with all its terminals tied leaves the
* model's internal nodes singular and stalls the operating point
Ccp1_up up vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_upb upb vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_dn dn vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_dnb dnb vss {GATE_FF_PER_FIN * 4:.3f}f

* Integrating cells, each loaded by its ring branch, with the ring rail and vcell at this seed's operating point
{chr(10).join(cells)}
Vrail rail 0 {RAIL_VOLTS}
Vvcell vcell 0 {start["vcell"]:.6g}

* The other cells on the array lines
Cload_upc upc vss {OTHER_CELLS * GATE_FF_PER_FIN * 2:.3f}f
Cload_dncb dncb vdd {OTHER_CELLS * GATE_FF_PER_FIN * 2:.3f}f
Cload_vbn2 vbn2 vss {OTHER_CELLS * CELL_VBN2_FF:.3f}f
Cload_vbp2 vbp2 vdd {OTHER_CELLS * CELL_VBP2_FF:.3f}f

* Wire loads
Cw_ref ref vss {{1f*wire_scale}}
Cw_fb fb vss {{1f*wire_scale}}
Cw_en en vss {{1f*wire_scale}}
Cw_up up vss {{1f*wire_scale}}
Cw_upb upb vss {{1f*wire_scale}}
Cw_dn dn vss {{1f*wire_scale}}
Cw_dnb dnb vss {{1f*wire_scale}}
Cw_icp2 icp2 vss {{1f*wire_scale}}
Cw_upc upc vss {{8f*wire_scale}}
Cw_dncb dncb vss {{8f*wire_scale}}
Cw_vbp2 vbp2 vss {{8f*wire_scale}}
Cw_vbn2 vbn2 vss {{8f*wire_scale}}

{initial_conditions({node: volts for node, volts in start["nodes"].items()
                     if rest is None or (node not in rest and node != "en")}, held)}
.option klu method=gear chgtol=1e-18 abstol=1e-10 reltol=2e-3
"""


def corner_header(corner):
    """The corner with a header whose .temp is the corner's own temperature."""
    text = Path(corner.header).read_text()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    if re.search(r"^\.temp ", text, flags=re.MULTILINE):
        return corner.with_temp(corner.temp)
    header = corner.workdir / "header_pump.spice"
    header.write_text(text + f"\n.temp {corner.temp}\n")
    return replace(corner, header=header)


def pfd_at_rest(wave, corner, times):
    """Raise unless the PFD outputs and the pump lines are idle at each of the given times."""
    vdd = corner.vdd
    for moment in times:
        level = {net: float(np.interp(moment, wave["time"], wave[net])) for net in REST_NETS}
        if max(level["up"], level["dn"], level["upc"]) > 0.1 * vdd or \
                min(level["upb"], level["dnb"], level["dncb"]) < 0.9 * vdd:
            raise MeasureError(f"PFD not at rest at {moment * 1e9:.3f} ns: "
                               + ", ".join(f"{net} = {volts:.3f} V" for net, volts in level.items()))


def simulate(corner, seed, offsets_ps, folder, netlist, start, rest=None, probe=()):
    """One transient from the operating point: the change of each cell (volts on Cs) in each cycle,
    and the probed nodes at rest before the first edge.

    Without rest nodes the transient releases the PFD's reset with en. With them en is high from
    the start and the PFD is held at those nodes until the transient starts, which saves the time
    steps of the release."""
    ref, fb, falls, cycles = schedule(offsets_ps)
    stop = cycles[-1] + T_REF - SAMPLE_LEAD + 0.1e-9
    nets = [f"b_{name}" for name in CELLS]
    watched = list(REST_NETS) + [node for node in probe if node not in REST_NETS]
    body = bench_body(corner, ref, fb, falls, start, rest) + spice.control(
        f"tran 1e-12 {stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata b.txt " + " ".join(f"v({net})" for net in nets),
        "wrdata pfd.txt " + " ".join(f"v({net})" for net in watched))
    text = spice.deck(corner, f"* storage pump, seed {seed}", body, netlist=netlist)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(text, "pump", folder, expect=["b.txt", "pfd.txt"])
    wave = spice.read_wrdata(folder / "b.txt", nets)
    spice.check_end(wave, stop, MAX_STEP)
    pfd_wave = spice.read_wrdata(folder / "pfd.txt", watched)
    pfd_at_rest(pfd_wave, corner, cycles - SAMPLE_LEAD)
    changes = cycle_changes(wave, nets, cycles, T_REF, SAMPLE_LEAD)
    before = cycles[0] - SAMPLE_LEAD / 2
    resting = {node: float(np.interp(before, pfd_wave["time"], pfd_wave[node])) for node in probe}
    return {name: changes[f"b_{name}"] for name in CELLS}, resting


def printed_nodes(log_text):
    """Node voltages that 'print all' wrote, by lower-case name."""
    nodes = {}
    for match in re.finditer(r"^([a-z0-9_.#]+)\s*=\s*([-+0-9.e]+)\s*$", log_text,
                             flags=re.MULTILINE | re.IGNORECASE):
        nodes[match.group(1).lower()] = float(match.group(2))
    return nodes


def bench_node(name):
    return name in TOP_NETS or name.startswith(("xpfd.", "xcp2.", "xcell_", "a_", "b_", "cm_"))


def nodeset(guess):
    """.nodeset cards for every plain node of an earlier solve."""
    cards = [f"v({node})={volts:.6g}" for node, volts in sorted((guess or {}).items()) if "#" not in node]
    return "\n".join(".nodeset " + " ".join(cards[k:k + 6]) for k in range(0, len(cards), 6))


def pfd_point(corner, folder, netlist):
    """Node voltages of the nominal PFD held in reset with en low, from a deck of its own."""
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vref ref 0 0", "Vfb fb 0 0", "Ven en 0 0",
             "Xpfd ref fb en up upb dn dnb vdd vss pfd_0"]
    text = spice.deck(corner, "* storage pump PFD operating point",
                      "\n".join(lines) + "\n" + spice.control("op", "print all"), netlist=netlist)
    nodes = {node: volts for node, volts in printed_nodes(spice.run(text, "pfd_op", folder)).items()
             if node in PFD_NETS + ("ref", "fb", "en") or node.startswith("xpfd.")}
    missing = [net for net in PFD_NETS + ("ref", "fb", "en") if net not in nodes]
    if missing:
        raise MeasureError(f"no PFD operating point for {', '.join(missing)}")
    vdd = corner.vdd
    if not (max(nodes["up"], nodes["dn"]) < 0.1 * vdd and min(nodes["upb"], nodes["dnb"]) > 0.9 * vdd):
        raise MeasureError("PFD outputs not at rest in reset, "
                           + ", ".join(f"{net} = {nodes[net]:.3f} V" for net in PFD_NETS))
    return nodes


def operating_point(corner, seed, folder, netlist, pfd_nodes, guess=None):
    """Bias current, starting node voltages and cell currents of one seed.

    The PFD outputs are held at the levels of the nominal PFD's own solve, because a solve
    of the PFD together with cp2 and the held cells from no guess diverged at ss_0v665_125c
    and 25 C. The bias block feeds cp2 directly, each cell is held at its level by a source,
    and two more copies of each cell carry a steady up or down current."""
    vdd = corner.vdd
    bands = " ".join("vdd" if (BAND_MID >> bit) & 1 else "vss" for bit in range(4))
    trims = " ".join("vdd" if (model.CP2_NOMINAL >> bit) & 1 else "vss" for bit in range(4))
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Xbias {bands} vss iband vcell icp1 icp2_bias vdd vss bias_0",
        f"Vrail iband 0 {RAIL_VOLTS}",
        "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4 $ cp1 reference diode",
        "Vicp2 icp2 icp2_bias 0"]
    lines += [f"V{net} {net} 0 {pfd_nodes[net]:.6g}" for net in PFD_NETS]
    lines += [f"Xcp2 up upb dn dnb {trims} icp2 upc dncb vbp2 vbn2 vdd vss cp2_0"]
    probes = ["i(vicp2)"]
    pulses = {"idle": "upc dncb", "up": "vdd vdd", "down": "vss vss"}
    for index, (name, level) in enumerate(CELLS.items()):
        for pulse, lines_on in pulses.items():
            tag = name if pulse == "idle" else f"{pulse}_{name}"
            lines += [f"Xcell_{tag} vdd vss a_{tag} b_{tag} {lines_on} vbp2 vbn2 vss vss vdd vss "
                      f"storage_cell_{index}",
                      f"Vb_{tag} b_{tag} 0 {level * vdd:.4f}"]
            lines += ring_branch(tag, "iband")
            probes.append(f"i(vb_{tag})")
    lines.append(nodeset(guess))
    control = spice.control("op", "print all", "print " + " ".join(probes))
    text = spice.deck(corner, f"* storage pump operating point, seed {seed}",
                      "\n".join(lines) + "\n" + control, netlist=netlist)
    log_text = spice.run(text, "op", folder)
    values = spice.printed(log_text, probes)
    amps = values["i(vicp2)"]
    if not 1e-6 < amps < 1e-4:
        raise MeasureError(f"seed {seed}: bias current {amps:.3g} A is outside 1 to 100 uA")

    # Currents into each held cell, positive when the cell charges b upward
    currents = {}
    for name in CELLS:
        idle = values[f"i(vb_{name})"]
        up = idle - values[f"i(vb_up_{name})"]
        down = values[f"i(vb_down_{name})"] - idle
        if up <= 0 or down <= 0:
            raise MeasureError(f"seed {seed}, cell {name}: up current {up:.3g} A, down current {down:.3g} A")
        currents[name] = {"idle": idle, "up": up, "down": down}

    # Keep the bench's own nodes, and the threshold side of each cell
    printed_all = printed_nodes(log_text)
    nodes = {node: volts for node, volts in printed_all.items()
             if bench_node(node) and "up_" not in node and "down_" not in node}
    nodes.update(pfd_nodes)
    missing = [net for net in TOP_NETS + tuple(f"b_{name}" for name in CELLS) + ("vcell",)
               if net not in nodes and net not in printed_all]
    if missing:
        raise MeasureError(f"seed {seed}: no operating point for {', '.join(missing)}")
    rails = {name: measure.rail_sign(nodes[f"a_{name}"], vdd) for name in CELLS}
    for name, side in rails.items():
        if side != CELL_RAILS[name]:
            raise MeasureError(f"seed {seed}: cell {name} rests on the wrong side of its threshold "
                               f"(a = {nodes[f'a_{name}']:.3f} V)")
    guess = {node: volts for node, volts in printed_all.items()
             if not node.startswith(("n.", "b_")) and node not in PFD_NETS + ("vdd", "vss", "iband")}
    return {"icp2_amps": amps, "vcell": printed_all["vcell"], "nodes": nodes, "currents": currents,
            "rails": rails, "guess": guess}


class Curve:
    """Change per cycle of each cell over offset from the nominal sweep."""

    def __init__(self, offsets_ps, changes, currents):
        order = np.argsort(offsets_ps)
        self.offsets = np.asarray(offsets_ps, dtype=float)[order]
        self.changes = {name: np.asarray(volts, dtype=float)[order] for name, volts in changes.items()}
        self.currents = currents

    def change(self, name, offset):
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            raise MeasureError(f"{name}: offset {offset:+.2f} ps is outside the nominal sweep")
        return float(np.interp(offset, self.offsets, self.changes[name]))

    def secant(self, name, first, last, currents):
        """Mean slope between two offsets, scaled by the seed's current on the side that pulses."""
        if abs(last - first) < 0.05:
            last = first + (0.1 if first < self.offsets[-1] else -0.1)
        nominal = (self.change(name, last) - self.change(name, first)) / (last - first)
        side = "up" if first + last > 0 else "down"
        return nominal * currents[name][side] / self.currents[name][side]

    def move(self, name, offset, volts, target, currents):
        """Change of a cell at target, from its change at a measured offset nearby."""
        return volts + self.secant(name, offset, target, currents) * (target - offset)

    def root(self, name, offset, volts, currents):
        """Offset at which the cell's change is zero, from one measured point."""
        estimate = offset
        for _ in range(4):
            slope = self.secant(name, offset, estimate, currents)
            if slope >= 0:
                raise MeasureError(f"{name}: change does not fall with offset near {offset:+.2f} ps")
            estimate = float(np.clip(offset - volts / slope, self.offsets[0], self.offsets[-1]))
        return estimate


def zero_estimate(curve, name, cycles, currents, anchor):
    """Zero of a cell and the cycle it was carried from, kept between the last rising and the first
    falling cycle.

    The change falls as the offset grows, so the zero lies above every cycle that charged the
    cell and below every cycle that discharged it. Of those two cycles the one nearer the nominal
    zero (anchor) is used, because a seed can shift the dead zone and a cycle inside it on the far
    side carries no information about where its edge lies."""
    points = [(offset, volts[name]) for offset, volts in cycles]
    rising = [point for point in points if point[1] > 0]
    falling = [point for point in points if point[1] <= 0]
    low = max(rising)[0] if rising else curve.offsets[0]
    high = min(falling)[0] if falling else curve.offsets[-1]
    if low >= high:
        raise MeasureError(f"{name}: change does not fall with offset, "
                           + ", ".join(f"{offset:+.2f} ps {volts * 1e3:+.3f} mV" for offset, volts in sorted(points)))
    ends = ([max(rising)] if rising else []) + ([min(falling)] if falling else [])
    offset, volts = min(ends, key=lambda point: abs(point[0] - anchor))
    estimate = curve.root(name, offset, volts, currents)
    if low < estimate < high or not (rising and falling):
        return float(np.clip(estimate, low, high)), offset, False

    # Head for the far end of a bracket that spans the dead zone, rather than bisect it.
    # Offsets are kept to 0.01 ps, so the width is rounded first: 19.92 - 13.92 is above 6 in binary.
    if round(high - low, 6) > FINE_SPAN_PS:
        return (high if offset == low else low), offset, False

    # Bisect a bracket whose shape differs too far from the nominal, then interpolate
    if high - low <= BISECT_PS:
        return zero_crossing([low, high], [max(rising)[1], min(falling)[1]]), offset, False
    return (low + high) / 2, offset, True


def pair_drift(corner, start, partner, change):
    """Drift of the pair in mV/us, positive when the partner moves toward its own rail."""
    return measure.drift_toward_rail(change, start["nodes"][f"a_{partner}"], corner.vdd, T_REF)


def retry_offsets(offsets_ps, changes):
    """Two more offsets past the end of the sweep for each cell whose charge never changed sign.

    The charge falls as the offset grows, so a cell still charging needs larger offsets."""
    offsets = np.array(offsets_ps, dtype=float)
    extra = []
    for volts in changes.values():
        volts = np.asarray(volts, dtype=float)
        if np.all(volts > 0):
            extra += [offsets.max() + step for step in RETRY_STEPS_PS]
        elif np.all(volts < 0):
            extra += [offsets.min() - step for step in RETRY_STEPS_PS]
    extra = sorted({round(float(value), 2) for value in extra} - {round(float(o), 2) for o in offsets})
    if not extra:
        raise MeasureError("no offset to add, the charge crosses zero more than once")
    return tuple(extra)


def nominal_run(corner):
    """Coarse sweep with no offsets, extended until each cell's change crosses zero."""
    folder = corner.workdir / "seed_0"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_offset.spice"
    devices = netlist_copy(corner.netlist, netlist, 0)
    started = time.monotonic()
    pfd_nodes = pfd_point(corner, folder, netlist)
    start = operating_point(corner, 0, folder, netlist, pfd_nodes)
    offsets = tuple(COARSE_PS)
    probe = [node for node in pfd_nodes if node.startswith("xpfd.")] + list(REST_NETS)
    changes, rest = simulate(corner, 0, offsets, folder, netlist, start, probe=probe)
    for attempt in range(RETRIES + 1):
        try:
            static = {name: zero_crossing(offsets, changes[name]) for name in CELLS}
            break
        except MeasureError as error:
            if attempt == RETRIES:
                raise
            extra = retry_offsets(offsets, changes)
            log(f"nominal: {error}, adding offsets {extra}")
            more, _ = simulate(corner, 0, extra, folder / f"retry_{attempt + 1}", netlist, start, rest)
            offsets = offsets + extra
            changes = {name: np.concatenate([changes[name], more[name]]) for name in CELLS}
    curve = Curve(offsets, changes, start["currents"])
    curve.guess = start["guess"]
    curve.pfd_nodes = pfd_nodes
    curve.rest = rest
    drift = {name: pair_drift(corner, start, partner, curve.change(partner, static[name]))
             for name, partner in (("above", "below"), ("below", "above"))}
    return curve, {"static": static, "drift": drift, "currents": start["currents"], "devices": devices,
                   "seconds": time.monotonic() - started}


def run_seed(corner, seed, curve, nominal_static):
    """Static offsets and lock drift of one seed, from one cycle at each cell's nominal static offset.

    The nominal curve, scaled by the seed's own up or down current, carries each cell from the
    measured cycle to its zero. A cycle inside the dead zone has almost no slope, so a zero more
    than FINE_SPAN_PS from every cycle is approached in steps of FINE_SPAN_PS. The change flattens
    toward the dead zone, where the nominal curve overshoots, so a zero that lies toward zero
    offset is accepted and approached within INWARD_STEP_PS only."""
    folder = corner.workdir / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_offset.spice"
    netlist_copy(corner.netlist, netlist, seed)
    started = time.monotonic()
    start = operating_point(corner, seed, folder, netlist, curve.pfd_nodes, curve.guess)
    currents = start["currents"]
    names = list(CELLS)
    offsets = [round(nominal_static[name], 2) for name in names]
    changes, _ = simulate(corner, seed, offsets, folder, netlist, start, curve.rest)
    cycles = [(offsets[k], {n: float(changes[n][k]) for n in names}) for k in range(len(offsets))]

    # Zero of each cell, stepping at most FINE_SPAN_PS toward any zero far from its cycle
    for attempt in range(SEED_STEPS + 1):
        static, start_at, extra = {}, {}, {}
        for name in names:
            static[name], start_at[name], bisect = zero_estimate(curve, name, cycles, currents,
                                                                 nominal_static[name])
            if bisect:
                extra[name] = round(static[name], 2)
        for name in names:
            gap = static[name] - start_at[name]
            limit = INWARD_STEP_PS if gap * start_at[name] < 0 else FINE_SPAN_PS
            if name not in extra and abs(gap) > limit:
                extra[name] = round(start_at[name] + np.sign(gap) * limit, 2)
        if not extra:
            break
        if attempt == SEED_STEPS:
            raise MeasureError(f"seed {seed}: no cycle within {FINE_SPAN_PS} ps of the zero of {', '.join(extra)}")
        added = ", ".join(f"{value:+.2f}" for value in extra.values())
        log(f"seed {seed}: zero of {', '.join(extra)} far from its cycle, adding offsets {added} ps")
        more, _ = simulate(corner, seed, list(extra.values()), folder / f"retry_{attempt + 1}", netlist, start,
                           curve.rest)
        cycles += [(offset, {n: float(more[n][k]) for n in names}) for k, offset in enumerate(extra.values())]

    # Partner change at each lock point, from the cycle nearest it
    drift = {}
    for name in names:
        partner = next(n for n in names if n != name)
        offset, volts = min(cycles, key=lambda cycle: abs(cycle[0] - static[name]))
        drift[name] = pair_drift(corner, start, partner,
                                 curve.move(partner, offset, volts[partner], static[name], currents))

    ratio = {name: currents[name]["up"] / currents[name]["down"] for name in names}
    return seed, {"static": static, "drift": drift, "ratio": ratio, "currents": currents,
                  "seconds": time.monotonic() - started}


def main():
    parser = argparse.ArgumentParser(prog="pump")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of seeds")
    args, _ = parser.parse_known_args()
    corner = spice.corner_from_environment("pump")
    corner = corner_header(corner)
    log(f"corner {corner.name} at {corner.temp:g} C, vdd {corner.vdd} V")
    log(f"mismatch: delvtrand of {SIGMA_VT * 1e3:g} mV sigma on every transistor of the bench's "
        f"netlist copy, numpy default_rng seeds {SEEDS[0]} to {SEEDS[args.seeds - 1]}")
    log("every transient starts from a .nodeset taken from its own seed's operating point "
        "of bias, cp2 and the held cells, and from the nominal PFD solved alone in reset")
    log("drift: common-mode rate of the pair with the loop locked at one cell's static offset, "
        "which is half the partner's change per cycle there, positive when the partner moves toward "
        "its own rail (VDD above its threshold, ground below it); drift_mv_per_us is the smallest "
        "over both cells, the nominal and the seeds")

    # Nominal sweep over the coarse offsets
    curve, nominal = nominal_run(corner)
    log(f"nominal: static offset {nominal['static']['above']:+.2f} ps (cell above its threshold), "
        f"{nominal['static']['below']:+.2f} ps (below), drift {nominal['drift']['above']:+.2f} / "
        f"{nominal['drift']['below']:+.2f} mV/us, {nominal['devices']} transistors in the copy, "
        f"{nominal['seconds']:.1f} s")

    # Seeds at the nominal static offsets
    results = {0: nominal}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_seed, corner, seed, curve, nominal["static"]) for seed in SEEDS[:args.seeds]]
        for job in jobs:
            seed, result = job.result()
            results[seed] = result
            log(f"seed {seed}: static {result['static']['above']:+.2f} / {result['static']['below']:+.2f} ps, "
                f"drift {result['drift']['above']:+.2f} / {result['drift']['below']:+.2f} mV/us, "
                f"up/down {result['ratio']['above']:.3f} / {result['ratio']['below']:.3f}, "
                f"{result['seconds']:.1f} s")

    # Worst of nominal and seeds
    spe, drift = {}, {}
    rising = []
    for seed, result in results.items():
        side, value = worst(result["static"])
        spe[seed] = value
        for name, rate in result["drift"].items():
            drift[(seed, name)] = rate
        if result["currents"]["below"]["idle"] > 0:
            rising.append(seed)
        if seed:
            print(f"seed_{seed}_up_down_ratio = {result['ratio'][side]:.4f}", file=sys.stderr)
    worst_seed, worst_spe = worst(spe)
    drift_low = min(drift, key=drift.get)
    drift_high = max(drift, key=drift.get)
    log(f"cell below its threshold charging upward with no pulse: {len(rising)} of {len(results)} runs "
        f"(seeds {', '.join(map(str, rising)) or 'none'})")
    cpu = sum(getattr(resource.getrusage(who), field)
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    log(f"worst static offset {worst_spe:+.2f} ps at seed {worst_seed}; drift from "
        f"{drift[drift_low]:+.2f} mV/us (seed {drift_low[0]}, {drift_low[1]} cell holding lock) to "
        f"{drift[drift_high]:+.2f} mV/us (seed {drift_high[0]}, {drift_high[1]} cell holding lock)")
    print(f"spe_ps = {abs(worst_spe):.3f}")
    print(f"spe_nominal_ps = {abs(spe[0]):.3f}")
    print(f"drift_mv_per_us = {drift[drift_low]:.3f}")
    print(f"drift_max_mv_per_us = {drift[drift_high]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
