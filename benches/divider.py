#!/usr/bin/env python3
"""Divider modulus sequence"""

import argparse
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import mash, spice  # noqa: E402

VCO_HZ = 4.0e9
EDGE = 20e-12
STEPS_PER_PERIOD = 50
MAX_STEP = 5e-12
WORKERS = 2
SETTLE_EDGES = 3
SEGMENT_CYCLES = 96
MASH_SEGMENTS = 2
LAUNCH_DELAY = 1.5
SOURCE_OHMS = 1e3
TOP_GHZ = {"ff": 9.0, "tt": 7.2, "ss": 5.3}

# Every ordered triple of 14..17 once, with odd and even runs of 14 and 15 ended by both 16 and 17
FIXED_SEQUENCE = [14, 16, 14, 14, 17, 14, 15, 15, 14, 15, 16, 14, 15, 17, 14, 16, 15,
                  14, 16, 16, 14, 16, 17, 14, 17, 15, 14, 17, 16, 14, 17, 17, 15, 15,
                  15, 16, 15, 15, 17, 15, 16, 16, 15, 16, 17, 15, 17, 16, 15, 17, 17,
                  16, 16, 16, 17, 16, 17, 17, 17, 14, 14, 14, 15, 14, 14, 16]
MASH_FRACTION = 0.96
MASH_CYCLES = 60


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


def deck_text(corner, title, frequency, points, tstop, step):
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
             f".tran 1p {tstop:.6e} 0 {step:.4g} uic",
             spice.control("run", "wrdata edges.txt v(in) v(fb)")]
    return spice.deck(corner, title, "\n".join(body), parents=["divider"])


def simulate(corner, stem, frequency, step, points, tstop):
    workdir = corner.workdir / stem
    first_step = step
    while True:
        text = deck_text(corner, f"* divider {stem}", frequency, points, tstop, step)
        try:
            spice.run(text, stem, workdir, expect=["edges.txt"])
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step < first_step:
                raise

            # Retry once on half the step, since a BSIM-CMG Newton stall moves with the step
            log(f"{stem}: timestep too small at {step * 1e12:.2f} ps, rerun at {step * 0.5e12:.2f} ps")
            step /= 2
    wave = spice.read_wrdata(workdir / "edges.txt", ["in", "fb"])
    spice.check_end(wave, tstop, step)
    threshold = corner.vdd / 2
    return (rising_edges(wave["time"], wave["in"], threshold),
            rising_edges(wave["time"], wave["fb"], threshold))


def settle(corner, frequency, step):
    """Start-up at modulus 16; every segment repeats it exactly up to its first change."""
    period = 1 / frequency
    tstop = (SETTLE_EDGES + 3) * 16 * period + 2e-9
    idle = control_pwl([], [], period)
    vco, fb = simulate(corner, f"settle_{frequency / 1e9:g}g", frequency, step, idle, tstop)
    if fb.size < SETTLE_EDGES + 2:
        raise spice.SimulationError(f"fb toggles {fb.size} times in {tstop * 1e9:.1f} ns at modulus 16")
    counts = count_periods(vco, fb[1:SETTLE_EDGES + 2])
    if np.any(counts != 16):
        raise spice.SimulationError(f"start-up periods {counts.tolist()} at modulus 16")
    return fb[SETTLE_EDGES]


def run_segment(corner, name, moduli, fb_launch, frequency, step):
    period = 1 / frequency
    launches = launch_times(fb_launch, moduli, period)
    points = control_pwl(moduli, launches, period)
    tstop = fb_launch + (16 + sum(moduli) + 2) * period
    started = time.monotonic()
    vco, fb = simulate(corner, name, frequency, step, points, tstop)
    start = np.flatnonzero(np.abs(fb - fb_launch) < period / 4)
    if start.size != 1:
        raise spice.SimulationError(f"{name}: no fb edge at the settled launch time")
    edges = fb[start[0] + 1:start[0] + 2 + len(moduli)]
    if edges.size != len(moduli) + 1:
        raise spice.SimulationError(f"{name}: fb stopped after {edges.size - 1} periods")
    counts = count_periods(vco, edges)
    missed = compare(counts, moduli)
    log(f"{name}: {len(moduli)} cycles at {frequency / 1e9:g} GHz, {missed} miscounted, "
        f"{(time.monotonic() - started) / 60:.1f} min")
    return missed, len(moduli)


def split(sequence, parts):
    """Consecutive pieces of nearly equal length."""
    bounds = np.linspace(0, len(sequence), parts + 1).round().astype(int)
    return [sequence[a:b] for a, b in zip(bounds[:-1], bounds[1:]) if b > a]


def mash_segments(cycles):
    """The MASH sequence in at least MASH_SEGMENTS pieces of at most SEGMENT_CYCLES."""
    if cycles == 0:
        return []
    parts = max(MASH_SEGMENTS, -(-cycles // SEGMENT_CYCLES))
    return split([int(m) for m in mash.moduli(MASH_FRACTION, cycles)], min(parts, cycles))


def check_sequences(corner, jobs):
    """Run jobs in order on WORKERS cores and give (miscounts, cycles, stopped) for each kind.

    A job is (kind, frequency, step, moduli, counted). Once a counted job finds a
    miscount or any job fails, no further job starts; jobs already running finish.
    """
    halt = threading.Event()

    def settled(key):
        frequency, step = key
        return settle(corner, frequency, step)

    def work(index):
        kind, frequency, step, moduli, counted = jobs[index]
        if halt.is_set():
            return None
        try:
            missed, cycles = run_segment(corner, f"{kind}{index:02d}", moduli,
                                         launches[(frequency, step)], frequency, step)
        except BaseException:
            halt.set()
            raise
        if counted and missed:
            halt.set()
        return missed, cycles

    keys = sorted({(frequency, step) for _, frequency, step, _, _ in jobs})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        launches = dict(zip(keys, pool.map(settled, keys)))
        for frequency, step in keys:
            log(f"settled at {frequency / 1e9:g} GHz, launch edge at "
                f"{launches[(frequency, step)] * 1e9:.3f} ns")
        futures = [pool.submit(work, index) for index in range(len(jobs))]
        results = []
        for future in futures:
            results.append(future.result())

    totals = {}
    for (kind, *_), result in zip(jobs, results):
        total = totals.setdefault(kind, [0, 0, False])
        if result is None:
            total[2] = True
        else:
            total[0] += result[0]
            total[1] += result[1]
    return totals


def bench_version():
    """Commit of the bench file, marked when the work tree differs from it."""
    path = Path(__file__).resolve()
    root = path.parent.parent
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)],
                            cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(path)], cwd=root)
    if commit.returncode != 0 or not commit.stdout.strip():
        return "unknown (git gave no commit)"
    text = f"benches/divider.py at commit {commit.stdout.strip()}"
    return text + (" with uncommitted changes" if changed.returncode else "")


def write_record(path, corner, figures, extra, cpu_minutes, wall_minutes):
    lines = [f"command = python3 {' '.join(sys.argv)}",
             f"corner = {corner.name}",
             f"bench = {bench_version()}",
             f"run = schematic (transistor) divider, {len(FIXED_SEQUENCE)}-cycle fixed sequence "
             f"then {figures['mash_cycles']} MASH cycles at frac {MASH_FRACTION}",
             *(f"{name} = {value}" for name, value in figures.items()),
             *(f"{name} = {value}" for name, value in extra.items()),
             f"cpu_minutes = {cpu_minutes:.1f}",
             f"wall_minutes = {wall_minutes:.1f}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    log(f"record written to {path}")


def options(argv=None):
    parser = argparse.ArgumentParser(prog="divider")
    parser.add_argument("--mash-cycles", type=int, default=MASH_CYCLES,
                        help=f"MASH cycles at frac {MASH_FRACTION} after the fixed sequence")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help=f"maximum time step at {VCO_HZ / 1e9:g} GHz")
    parser.add_argument("--top-frequency", action="store_true",
                        help="also run the fixed sequence at the fastest ring frequency of the corner")
    parser.add_argument("--record", help="file to write the result to")
    args, _ = parser.parse_known_args(argv)
    if args.mash_cycles < 0:
        parser.error("--mash-cycles must not be negative")
    if args.max_step_ps <= 0:
        parser.error("--max-step-ps must be positive")
    return args


def main():
    args = options()
    corner = spice.corner_from_environment("divider")
    started = time.monotonic()
    log(f"corner {corner.name}, {args.mash_cycles} MASH cycles, work in {corner.workdir}")

    # Build the programmed sequences, fixed sequence first
    step = args.max_step_ps * 1e-12
    top = TOP_GHZ[corner.process] * 1e9
    jobs = [("fixed", VCO_HZ, step, FIXED_SEQUENCE, True)]
    if args.top_frequency:
        jobs.append(("top", top, 1 / top / STEPS_PER_PERIOD, FIXED_SEQUENCE, False))
    jobs += [("mash", VCO_HZ, step, part, True) for part in mash_segments(args.mash_cycles)]

    # Count every period
    try:
        totals = check_sequences(corner, jobs)
    except (spice.SimulationError, MeasureError) as error:
        log(f"FAILED: {error}")
        return 1
    counted = [totals[kind] for kind in ("fixed", "mash") if kind in totals]
    missed = sum(total[0] for total in counted)
    checked = sum(total[1] for total in counted)
    figures = {"miscounts": missed, "cycles_checked": checked, "mash_cycles": args.mash_cycles}
    for name, value in figures.items():
        print(f"{name} = {value}")
    stopped = any(total[2] for total in totals.values())
    if stopped:
        log(f"stopped early on a miscount, after {checked} counted cycles")
    extra = {"stopped_early": int(stopped)}
    if "top" in totals:
        top_missed, top_checked, _ = totals["top"]
        log(f"at {top / 1e9:g} GHz: {top_missed} of {top_checked} periods miscounted")
        extra.update(top_ghz=f"{top / 1e9:g}", top_miscounts=top_missed, top_cycles_checked=top_checked)

    # Report run cost
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.monotonic() - started) / 60
    log(f"ngspice CPU {cpu_minutes:.1f} min, wall {wall_minutes:.1f} min")
    print(f"cpu_s = {cpu_minutes * 60:.0f}")
    if args.record:
        write_record(args.record, corner, figures, extra, cpu_minutes, wall_minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
