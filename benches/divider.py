#!/usr/bin/env python3
"""Divider modulus sequence"""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import mash, spice  # noqa: E402

VCO_HZ = 4.0e9
EDGE = 20e-12
STEPS_PER_PERIOD = 50
WORKERS = 2
SETTLE_EDGES = 3
SEGMENT_CYCLES = 96
LAUNCH_DELAY = 1.5
SOURCE_OHMS = 1e3
TOP_GHZ = {"ff": 9.0, "tt": 7.2, "ss": 5.3}

# Odd and even runs of 14 and 15 before both 16 and 17, and every transition among 14..17
FIXED_SEQUENCE = [16, 14, 16, 15, 17, 14, 14, 16, 15, 15, 17, 14, 15, 14, 16,
                  15, 14, 15, 17, 14, 15, 14, 15, 16, 15, 15, 15, 15, 17, 16,
                  17, 17, 16, 16, 15, 16, 14, 17, 17, 14, 17, 15, 16, 14]
MASH_FRACTION = 0.96
MASH_CYCLES = 1000


class MeasureError(ValueError):
    pass


def log(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


def rising_edges(times, wave, threshold):
    """Interpolated times where a wave rises through the threshold."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape:
        raise MeasureError("time and wave differ in shape")
    if times.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(times) < 0):
        raise MeasureError("time runs backwards")
    above = wave > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = times[index], times[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def count_periods(vco_edges, fb_edges):
    """VCO rising edges in each interval (fb[k], fb[k+1]]."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("fb has fewer than two rising edges")
    if np.any(np.diff(vco_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times are not increasing")
    if vco_edges.size == 0 or vco_edges[0] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise MeasureError("VCO edges do not span the fb edges")
    return np.diff(np.searchsorted(vco_edges, fb_edges, side="right"))


def compare(counts, moduli):
    """Number of periods whose count differs from the programmed modulus."""
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if counts.size != moduli.size:
        raise MeasureError(f"{counts.size} periods measured for {moduli.size} programmed")
    return int(np.sum(counts != moduli))


def launch_times(fb_launch, moduli, period):
    """Predicted fb edges that launch each modulus; a value set after edge k rules period k+1."""
    lengths = np.concatenate([[0, 16], moduli])[:len(moduli)]
    return fb_launch + period * np.cumsum(lengths)


def control_pwl(moduli, launches, period):
    """PWL points of p0..p3 and ext, idle at modulus 16, each change LAUNCH_DELAY after its edge."""
    points = {name: [(0.0, 0.0)] for name in ("p0", "p1", "p2", "p3", "ext")}
    state = dict(zip(("p0", "p1", "p2", "p3", "ext"), (0, 0, 0, 0, 0)))
    for modulus, launch in zip(moduli, launches):
        word, ext = mash.control_word(int(modulus))
        new = {f"p{k}": (word >> k) & 1 for k in range(4)}
        new["ext"] = ext
        at = launch + LAUNCH_DELAY * period
        for name, value in new.items():
            if value != state[name]:
                points[name] += [(at - EDGE / 2, state[name]), (at + EDGE / 2, value)]
                state[name] = value
    return points


def pwl_source(name, node, points):
    pairs = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
    return f"V{name} {node}_src 0 PWL({pairs})\nR{name} {node}_src {node} {SOURCE_OHMS:g}\n"


def deck_text(corner, title, frequency, points, tstop, steps):
    period = 1 / frequency
    high = period / 2 - EDGE
    body = [
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 PULSE(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {high:.6e} {period:.6e})",
        "Xrestore1 clk clkb vdd 0 restore_inverter",
        "Xrestore2 clkb in vdd 0 restore_inverter",
        "Xdiv in fb p0 p1 p2 p3 ext vdd 0 divider",
        "Xpfd fb pfd_in vdd 0 pfd_load",
        ".subckt restore_inverter a y vdd vss",
        "Np y a vdd vdd pmos_rvt l=20n nfin=4",
        "Nn y a vss vss nmos_rvt l=20n nfin=4",
        ".ends restore_inverter",
        ".subckt pfd_load a y vdd vss",
        "Np y a vdd vdd pmos_rvt l=20n nfin=2",
        "Nn y a vss vss nmos_rvt l=20n nfin=2",
        ".ends pfd_load",
    ]
    for name in ("p0", "p1", "p2", "p3", "ext"):
        body.append(pwl_source(name, name, points[name]).strip())
    for net in ("clk", "clkb", "pfd_in"):
        body.append(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}")
    for net in ("in", "fb", "p0", "p1", "p2", "p3", "ext"):
        body.append(f"Cw_{net} {net} 0 {{1f*wire_scale}}")
    body += [".option method=trap",
             f".tran 1p {tstop:.6e} 0 {period / steps:.4g} uic",
             spice.control("run", "wrdata edges.txt v(in) v(fb)")]
    return spice.deck(corner, title, "\n".join(body), parents=["divider"])


def simulate(corner, stem, frequency, points, tstop):
    workdir = corner.workdir / stem
    steps = STEPS_PER_PERIOD
    while True:
        text = deck_text(corner, f"* divider {stem}", frequency, points, tstop, steps)
        try:
            spice.run(text, stem, workdir, expect=["edges.txt"])
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or steps > STEPS_PER_PERIOD:
                raise

            # Retry once on a finer step, since a BSIM-CMG Newton stall moves with the step
            log(f"{stem}: timestep too small at {steps} steps a period, rerun at {2 * steps}")
            steps *= 2
    wave = spice.read_wrdata(workdir / "edges.txt", ["in", "fb"])
    spice.check_end(wave, tstop)
    threshold = corner.vdd / 2
    return (rising_edges(wave["time"], wave["in"], threshold),
            rising_edges(wave["time"], wave["fb"], threshold))


def settle(corner, frequency):
    """Start-up at modulus 16; every segment repeats it exactly up to its first change."""
    period = 1 / frequency
    tstop = (SETTLE_EDGES + 3) * 16 * period + 2e-9
    idle = control_pwl([], [], period)
    vco, fb = simulate(corner, f"settle_{frequency / 1e9:g}g", frequency, idle, tstop)
    if fb.size < SETTLE_EDGES + 2:
        raise spice.SimulationError(f"fb toggles {fb.size} times in {tstop * 1e9:.1f} ns at modulus 16")
    counts = count_periods(vco, fb[1:SETTLE_EDGES + 2])
    if np.any(counts != 16):
        raise spice.SimulationError(f"start-up periods {counts.tolist()} at modulus 16")
    return fb[SETTLE_EDGES]


def run_segment(corner, index, moduli, fb_launch, frequency):
    period = 1 / frequency
    launches = launch_times(fb_launch, moduli, period)
    points = control_pwl(moduli, launches, period)
    tstop = fb_launch + (16 + sum(moduli) + 2) * period
    vco, fb = simulate(corner, f"segment{index:02d}", frequency, points, tstop)
    start = np.flatnonzero(np.abs(fb - fb_launch) < period / 4)
    if start.size != 1:
        raise spice.SimulationError(f"segment {index}: no fb edge at the settled launch time")
    edges = fb[start[0] + 1:start[0] + 2 + len(moduli)]
    if edges.size != len(moduli) + 1:
        raise spice.SimulationError(f"segment {index}: fb stopped after {edges.size - 1} periods")
    counts = count_periods(vco, edges)
    missed = compare(counts, moduli)
    log(f"segment {index}: {len(moduli)} cycles, {missed} miscounted")
    return missed, len(moduli)


def split(sequence, size):
    return [sequence[k:k + size] for k in range(0, len(sequence), size)]


def check_sequences(corner, jobs):
    """Run (frequency, moduli) jobs on WORKERS cores; give (miscounts, cycles) for each frequency."""
    frequencies = sorted({frequency for frequency, _ in jobs})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        launches = dict(zip(frequencies, pool.map(lambda f: settle(corner, f), frequencies)))
        for frequency in frequencies:
            log(f"settled at {frequency / 1e9:g} GHz, launch edge at {launches[frequency] * 1e9:.3f} ns")
        order = sorted(range(len(jobs)), key=lambda k: -sum(jobs[k][1]) / jobs[k][0])
        results = dict(zip(order, pool.map(
            lambda k: run_segment(corner, k, jobs[k][1], launches[jobs[k][0]], jobs[k][0]), order)))
    totals = {frequency: [0, 0] for frequency in frequencies}
    for k, (missed, cycles) in results.items():
        totals[jobs[k][0]][0] += missed
        totals[jobs[k][0]][1] += cycles
    return totals


def main():
    corner = spice.corner_from_environment("divider")
    started = time.monotonic()
    log(f"corner {corner.name}, work in {corner.workdir}")

    # Build the programmed sequences
    top = TOP_GHZ[corner.process] * 1e9
    jobs = [(VCO_HZ, FIXED_SEQUENCE)]
    jobs += [(VCO_HZ, part) for part in split(list(mash.moduli(MASH_FRACTION, MASH_CYCLES)), SEGMENT_CYCLES)]
    jobs.append((top, FIXED_SEQUENCE))

    # Count every period
    try:
        totals = check_sequences(corner, jobs)
    except (spice.SimulationError, MeasureError) as error:
        log(f"FAILED: {error}")
        return 1
    missed, checked = totals[VCO_HZ]
    print(f"miscounts = {missed}")
    print(f"cycles_checked = {checked}")
    top_missed, top_checked = totals[top]
    log(f"at {top / 1e9:g} GHz: {top_missed} of {top_checked} periods miscounted")

    # Report run cost
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU {(usage.ru_utime + usage.ru_stime) / 60:.1f} min, "
        f"wall {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
