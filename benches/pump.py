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

from sdpll import spice  # noqa: E402

T_REF = 4e-9
EDGE = 15e-12
SOURCE_OHMS = 1000
SIGMA_VT = 0.012
SEEDS = tuple(range(1, 31))
WORKERS = 2
TRIM_MID = 8
BAND_MID = 8
OTHER_CELLS = 30
# Gate capacitance per fin at l = 20 nm, and the bias-line load of one cell with its long bleed devices
GATE_FF_PER_FIN = 0.042
CELL_VBN2_FF = 5.3
CELL_VBP2_FF = 13.3
RAIL_VOLTS = 0.37
MAX_STEP = 500e-12
ENABLE_AT = 0.1e-9
HOLD = 0.6e-9
HOLD_FALL = 0.5e-9
HOLD_SPACING = 2e-9
HOLD_WINDOW = (0.2e-9, 0.55e-9)
IDLE_WINDOW = (-1.5e-9, -0.1e-9)
SAMPLE_LEAD = 0.3e-9
FIRST_EDGE = 0.6e-9
COARSE_PS = (32, 24, 18, 14, 10, 6, 2, -2, -6, -10, -14, -18, -24, -32)
FINE_SPAN_PS = 6
RETRIES = 3
RETRY_STEPS_PS = (4, 10)

# Integrating cells: one on each side of its threshold, as b / vdd
CELLS = {"above": 0.45 / 0.70, "below": 0.25 / 0.70}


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

def subcircuits(text):
    """Subcircuit bodies of a netlist, by name, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, name, body = {}, None, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1], [line]
        elif words and words[0].lower() == ".ends" and name:
            found[name] = body + [line]
            name = None
        elif name:
            body.append(line)
    return found


def offset_copy(body, new_name, rng):
    """A renamed subcircuit copy with a threshold offset on every transistor."""
    out, devices = [], 0
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
        elif words and words[0][0] in "Nn":
            code = line.partition("$")[0].rstrip()
            shift = rng.normal(0.0, SIGMA_VT) if rng is not None else 0.0
            out.append(f"{code} delvtrand={shift:.6g}")
            devices += 1
        else:
            out.append(line)
    return "\n".join(out), devices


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
    """Clock edges: one reference cycle at each offset, then a held up pulse and a held down pulse.

    Returns the rises of ref and fb, their common falls, the starts of the measured cycles
    and the starts of the held pulses."""
    count = len(offsets_ps)
    cycles = FIRST_EDGE + T_REF * np.arange(count)
    up_start = FIRST_EDGE + T_REF * count
    down_start = up_start + HOLD_SPACING
    ref = list(cycles) + [up_start, down_start + HOLD]
    fb = list(cycles + np.array(offsets_ps, dtype=float) * 1e-12) + [up_start + HOLD, down_start]
    falls = list(cycles + T_REF / 2) + [up_start + HOLD + HOLD_FALL, down_start + HOLD + HOLD_FALL]
    return np.array(ref), np.array(fb), np.array(falls), cycles, (up_start, down_start)


def bench_body(corner, ref_edges, fb_edges, falls, icp2):
    vdd = corner.vdd
    cells, initial = [], []
    for index, (name, level) in enumerate(CELLS.items()):
        cells += [f"Xcell_{name} vdd vss a_{name} b_{name} upc upcb dnc dncb vbp2 vbn2 vss vss vdd vss "
                  f"storage_cell_{index}",
                  f"Cw_b_{name} b_{name} vss {{2f*wire_scale}}",
                  f"Cw_a_{name} a_{name} vss {{1f*wire_scale}}",
                  f"Cring_{name} b_{name} vdd {GATE_FF_PER_FIN * 2 * 4:.3f}f"]
        initial.append(f"v(b_{name})={level * vdd:.4f}")
    trims = " ".join("vdd" if (TRIM_MID >> bit) & 1 else "vss" for bit in range(4))
    return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* Reference and feedback through the source impedance, falling together to save time steps
Vref ref_src 0 {clock_pwl(ref_edges, falls, vdd)}
Rref ref_src ref {SOURCE_OHMS}
Vfb fb_src 0 {clock_pwl(fb_edges, falls, vdd)}
Rfb fb_src fb {SOURCE_OHMS}
Ven en_src 0 PWL(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd})
Ren en_src en {SOURCE_OHMS}

* PFD and storage pump, with the bias output current from this seed's operating point
Xpfd ref fb en up upb dn dnb vdd vss pfd_0
Xcp2 up upb dn dnb {trims} icp2 upc upcb dnc dncb vbp2 vbn2 vdd vss cp2_0
Iicp2 icp2 vss {icp2:.6e}

* Gate loads, as capacitors because a transistor with all its terminals tied leaves the
* model's internal nodes singular and stalls the operating point
Ccp1_up up vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_upb upb vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_dn dn vss {GATE_FF_PER_FIN * 4:.3f}f
Ccp1_dnb dnb vss {GATE_FF_PER_FIN * 4:.3f}f

* Integrating cells
{chr(10).join(cells)}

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
Cw_upcb upcb vss {{8f*wire_scale}}
Cw_dnc dnc vss {{8f*wire_scale}}
Cw_dncb dncb vss {{8f*wire_scale}}
Cw_vbp2 vbp2 vss {{8f*wire_scale}}
Cw_vbn2 vbn2 vss {{8f*wire_scale}}

.ic {' '.join(initial)}
.option method=gear chgtol=1e-18 abstol=1e-10 reltol=2e-3
"""


def corner_header(corner):
    """The corner with a header whose .temp is the corner's own temperature."""
    text = Path(corner.header).read_text()
    if re.search(r"^\.temp ", text, flags=re.MULTILINE):
        return corner.with_temp(corner.temp)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    header = corner.workdir / "header_pump.spice"
    header.write_text(text + f"\n.temp {corner.temp}\n")
    return replace(corner, header=header)


def window_slope(wave, net, start, stop):
    """Mean slope of a net over a time window, in V/s."""
    if start < wave["time"][0] or stop > wave["time"][-1] or stop <= start:
        raise MeasureError(f"{net}: window {start:.4g} to {stop:.4g} s is not inside the wave")
    ends = np.interp([start, stop], wave["time"], wave[net])
    return float((ends[1] - ends[0]) / (stop - start))


def simulate(corner, seed, offsets_ps, folder, netlist, icp2):
    """One transient: the charge per cycle into each cell (as volts on Cs) at each offset,
    and the cell slopes with no pulse, a held up pulse and a held down pulse."""
    ref, fb, falls, cycles, (up_start, down_start) = schedule(offsets_ps)
    stop = down_start + HOLD + HOLD_FALL
    nets = [f"b_{name}" for name in CELLS]
    body = bench_body(corner, ref, fb, falls, icp2) + spice.control(
        f"tran 1e-12 {stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata b.txt " + " ".join(f"v({net})" for net in nets))
    text = spice.deck(corner, f"* storage pump, seed {seed}", body, netlist=netlist)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(text, "pump", folder, expect=["b.txt"])
    wave = spice.read_wrdata(folder / "b.txt", nets)
    spice.check_end(wave, stop)
    changes = cycle_changes(wave, nets, cycles, T_REF, SAMPLE_LEAD)
    slopes = {}
    for name in CELLS:
        net = f"b_{name}"
        idle = window_slope(wave, net, up_start + IDLE_WINDOW[0], up_start + IDLE_WINDOW[1])
        up = window_slope(wave, net, up_start + HOLD_WINDOW[0], up_start + HOLD_WINDOW[1])
        down = window_slope(wave, net, down_start + HOLD_WINDOW[0], down_start + HOLD_WINDOW[1])
        slopes[name] = {"up": idle - up, "down": down - idle}
    return {name: changes[f"b_{name}"] for name in CELLS}, slopes


def bias_current(corner, seed, folder, netlist):
    """Current the bias block sinks from the cp2 reference, from one operating point."""
    bands = " ".join("vdd" if (BAND_MID >> bit) & 1 else "vss" for bit in range(4))
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias {bands} iband vcell icp1 icp2 vdd vss bias_0
Vrail iband 0 {RAIL_VOLTS}
Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4 $ cp1 reference diode
Vicp2 icp2_in icp2 0
Nicp2 icp2_in icp2_in vdd vdd pmos_rvt l=80n nfin=16 $ the cp2 reference diode
"""
    text = spice.deck(corner, f"* storage pump bias, seed {seed}", body + spice.control("op", "print i(vicp2)"),
                      netlist=netlist)
    log_text = spice.run(text, "bias", folder)
    amps = spice.printed(log_text, ["i(vicp2)"])["i(vicp2)"]
    if not 1e-6 < amps < 1e-4:
        raise MeasureError(f"seed {seed}: bias current {amps:.3g} A is outside 1 to 100 uA")
    return amps


def analyse(offsets_ps, changes):
    """Static offsets and the pair's common-mode rates of one run."""
    order = np.argsort(offsets_ps)
    offsets = np.array(offsets_ps, dtype=float)[order]
    changes = {name: np.asarray(volts)[order] for name, volts in changes.items()}
    result = {"static": {}}

    # Find the offset at which each cell's charge per cycle is zero
    for name, volts in changes.items():
        result["static"][name] = zero_crossing(offsets, volts)

    # Rate of the pair's mean midway between the static offsets, where no net pulse reaches a cell
    centre = (result["static"]["above"] + result["static"]["below"]) / 2
    mean = sum(np.interp(centre, offsets, volts) for volts in changes.values()) / 2
    result["drift"] = mean / T_REF * 1e-3
    return result


def fine_offsets(nominal):
    """Offsets for a seed: both sides of each nominal static offset."""
    above, below = nominal["above"], nominal["below"]
    return tuple(round(value, 2) for value in
                 (above + FINE_SPAN_PS, above - FINE_SPAN_PS, below + FINE_SPAN_PS, below - FINE_SPAN_PS))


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


def run_seed(corner, seed, offsets_ps):
    """Static offsets, drift and up-to-down ratios for one seed, 0 being the nominal run."""
    folder = corner.workdir / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_offset.spice"
    devices = netlist_copy(corner.netlist, netlist, seed)
    started = time.monotonic()
    icp2 = bias_current(corner, seed, folder, netlist)
    changes, slopes = simulate(corner, seed, offsets_ps, folder, netlist, icp2)
    for attempt in range(RETRIES + 1):
        try:
            result = analyse(offsets_ps, changes)
            break
        except MeasureError as error:
            if attempt == RETRIES:
                raise
            extra = retry_offsets(offsets_ps, changes)
            log(f"seed {seed}: {error}, adding offsets {extra}")
            more, _ = simulate(corner, seed, extra, folder / f"retry_{attempt + 1}", netlist, icp2)
            offsets_ps = tuple(offsets_ps) + extra
            changes = {name: np.concatenate([changes[name], more[name]]) for name in changes}
    result["ratio"] = {}
    for name, pair in slopes.items():
        if pair["up"] <= 0 or pair["down"] <= 0:
            raise MeasureError(f"seed {seed}, cell {name}: up slope {pair['up']:.3g} V/s, "
                               f"down slope {pair['down']:.3g} V/s")
        result["ratio"][name] = pair["up"] / pair["down"]
    result["slopes"] = slopes
    result["icp2"] = icp2
    result["seconds"] = time.monotonic() - started
    result["devices"] = devices
    return seed, result


def main():
    parser = argparse.ArgumentParser(prog="pump")
    parser.add_argument("--temp", type=float, help="temperature of a run outside signoff")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of seeds")
    args, _ = parser.parse_known_args()
    corner = spice.corner_from_environment("pump")
    if args.temp is not None:
        corner = corner.with_temp(args.temp)
    corner = corner_header(corner)
    log(f"corner {corner.name} at {corner.temp:g} C, vdd {corner.vdd} V")
    log(f"mismatch: delvtrand of {SIGMA_VT * 1e3:g} mV sigma on every transistor of the bench's "
        f"netlist copy, numpy default_rng seeds {SEEDS[0]} to {SEEDS[args.seeds - 1]}")

    # Nominal sweep over the coarse offsets
    _, nominal = run_seed(corner, 0, COARSE_PS)
    log(f"nominal: static offset {nominal['static']['above']:+.2f} ps (cell above its threshold), "
        f"{nominal['static']['below']:+.2f} ps (below), {nominal['devices']} transistors, "
        f"{nominal['seconds']:.1f} s")

    # Seeds around the nominal static offsets
    offsets = fine_offsets(nominal["static"])
    results = {0: nominal}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_seed, corner, seed, offsets) for seed in SEEDS[:args.seeds]]
        for job in jobs:
            seed, result = job.result()
            results[seed] = result
            log(f"seed {seed}: static {result['static']['above']:+.2f} / "
                f"{result['static']['below']:+.2f} ps, up/down {result['ratio']['above']:.3f} / "
                f"{result['ratio']['below']:.3f}, {result['seconds']:.1f} s")

    # Worst of nominal and seeds
    spe = {}
    drift = {}
    for seed, result in results.items():
        side, value = worst(result["static"])
        spe[seed] = value
        drift[seed] = result["drift"]
        if seed:
            print(f"seed_{seed}_up_down_ratio = {result['ratio'][side]:.4f}", file=sys.stderr)
    worst_seed, worst_spe = worst(spe)
    drift_seed, worst_drift = worst(drift)
    cpu = sum(getattr(resource.getrusage(who), field)
              for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    log(f"worst static offset {worst_spe:+.2f} ps at seed {worst_seed}, "
        f"worst drift {worst_drift:+.2f} mV/us at seed {drift_seed}")
    print(f"spe_ps = {abs(worst_spe):.3f}")
    print(f"spe_nominal_ps = {abs(spe[0]):.3f}")
    print(f"drift_mv_per_us = {abs(worst_drift):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
