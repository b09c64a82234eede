#!/usr/bin/env python3
"""Divider modulus sequence"""

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import mash, measure, records, spice  # noqa: E402

VCO_HZ = 4.0e9
EDGE = 20e-12
MAX_STEP = 5e-12
# At the fast corner every 4 GHz run of over 100 ns has stalled at 5 ps and been rerun at
# half the step, so it starts there
MAX_STEP_BY_PROCESS = {"ff": 2.5e-12}
STEPS_PER_PERIOD = 50
SETTLE_EDGES = 2
LAUNCH_DELAY = 1.5
SOURCE_OHMS = 1e3
IDLE_MODULUS = 16

# Top of band 15 at full code, the highest of the ring bench's cover_high_ghz over the CI checks
# of the first landing and of the bias of unit instances (every pair of adjacent bands overlaps
# there, so the covered interval ends at that point)
RING_TOP_GHZ = {"tt": 5.965, "ss": 4.795, "ff": 7.572}
TOP_MARGIN = 1.2

# Every modulus 8..31 once after one of 8..15 and once after one of 16..31, with odd and
# even runs of 8..15 each ended by 16 and by 17
FIXED_SEQUENCE = [15, 16, 23, 14, 15, 16, 31, 9, 8, 23, 16, 15, 24, 17, 8, 9, 31, 24,
                  9, 17, 21, 15, 14, 17, 29, 8, 28, 19, 12, 13, 21, 30, 15, 20, 25,
                  13, 12, 29, 22, 14, 30, 27, 10, 11, 27, 18, 15, 22, 26, 11, 10, 25, 20,
                  13, 26, 28, 15, 18, 8, 19]

# Changes across the ext boundary in both directions, with the shortest modulus among them
TOP_SEQUENCE = [15, 23, 9, 31, 8, 28, 16, 14, 17]

MASH_FRACTION = 0.96
MASH_CYCLES = 12

# Run the 4 GHz sequence in three parts side by side, which cuts the wall time of the bench
# and of its planted fault
FIXED_PARTS = 3


def log(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


def launch_times(fb_launch, moduli, period):
    """Predicted fb edges that launch each modulus; a value set after edge k rules period k+1."""
    lengths = np.concatenate([[0, IDLE_MODULUS], moduli])[:len(moduli)]
    return fb_launch + period * np.cumsum(lengths)


def control_pwl(moduli, launches, period):
    """PWL points of p0..p3 and ext, idle at modulus 16, each change LAUNCH_DELAY after its edge."""
    names = ("p0", "p1", "p2", "p3", "ext")
    points = {name: [(0.0, 0.0)] for name in names}
    state = dict.fromkeys(names, 0)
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
    body += [".option method=trap klu",
             f".tran 1p {tstop:.6e} 0 {step:.4g} uic",
             spice.control("run", "wrdata edges.txt v(in) v(fb)")]
    return spice.deck(corner, title, "\n".join(body), parents=["divider"])


def simulate(corner, stem, frequency, step, points, tstop):
    """Rising edges of the divider input and of fb."""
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
            stall = re.search(r"Timestep too small; time = (\S+),", str(error))
            at = f" at {float(stall.group(1)) * 1e9:.3f} ns" if stall else ""
            log(f"{stem}: timestep too small{at} with a {step * 1e12:.2f} ps step, "
                f"rerun at {step * 0.5e12:.2f} ps")
            step /= 2
    wave = spice.read_wrdata(workdir / "edges.txt", ["in", "fb"])
    spice.check_end(wave, tstop, step)
    threshold = corner.vdd / 2
    return (measure.crossings(wave["time"], wave["in"], threshold, "rise"),
            measure.crossings(wave["time"], wave["fb"], threshold, "rise"))


def idle_counts(vco, fb, last):
    """Counts of the idle periods from fb edge 1 up to fb edge `last`, which must all be 16."""
    if fb.size < last + 1:
        raise spice.SimulationError(f"fb rose {fb.size} times, {last + 1} needed at modulus 16")
    counts = measure.div_counts(vco, fb[1:last + 1])
    if np.any(counts != IDLE_MODULUS):
        raise spice.SimulationError(f"idle periods {counts.tolist()} at modulus 16")
    return counts


def settle(corner, name, frequency, step):
    """Start-up at modulus 16 up to the launch edge, which every later run repeats exactly."""
    period = 1 / frequency

    # Stop soon after the launch edge, which comes about 24 input periods after the uic start
    tstop = SETTLE_EDGES * IDLE_MODULUS * period + 1e-9
    started = time.monotonic()
    vco, fb = simulate(corner, f"{name}_settle", frequency, step,
                       control_pwl([], [], period), tstop)
    idle_counts(vco, fb, SETTLE_EDGES)
    log(f"{name}: start-up at {frequency / 1e9:.3f} GHz, launch edge at "
        f"{fb[SETTLE_EDGES] * 1e9:.3f} ns, {(time.monotonic() - started) / 60:.1f} min")
    return fb[SETTLE_EDGES]


def run_sequence(corner, name, moduli, frequency, step):
    """VCO periods counted in each programmed period of one run."""
    period = 1 / frequency
    fb_launch = settle(corner, name, frequency, step)
    launches = launch_times(fb_launch, moduli, period)
    points = control_pwl(moduli, launches, period)
    tstop = fb_launch + (IDLE_MODULUS + sum(moduli) + 2) * period
    started = time.monotonic()
    log(f"{name}: {len(moduli)} periods at {frequency / 1e9:.3f} GHz, "
        f"{tstop * 1e9:.1f} ns at a {step * 1e12:.2f} ps step")
    vco, fb = simulate(corner, name, frequency, step, points, tstop)

    # Find the launch edge again and check the idle periods around it
    start = np.flatnonzero(np.abs(fb - fb_launch) < period / 4)
    if start.size != 1 or start[0] != SETTLE_EDGES:
        raise spice.SimulationError(f"{name}: the start-up differs from its settling run")
    idle_counts(vco, fb, SETTLE_EDGES + 1)

    # Count the programmed periods
    edges = fb[SETTLE_EDGES + 1:SETTLE_EDGES + 2 + len(moduli)]
    if edges.size != len(moduli) + 1:
        raise spice.SimulationError(f"{name}: fb stopped after {edges.size - 1} periods")
    counts = measure.div_counts(vco, edges)
    log(f"{name}: {measure.miscounts(counts, moduli)} of {len(moduli)} periods miscounted, "
        f"{(time.monotonic() - started) / 60:.1f} min")
    for programmed, counted in zip(moduli, counts):
        if programmed != counted:
            log(f"{name}: modulus {programmed} counted {counted}")
    return counts


def split_fixed(sequence, tail=(), parts=FIXED_PARTS):
    """Runs that together hold every change of the sequence, the last ending with `tail`.

    Each later run starts at a modulus of 16 or more, because such a period leaves the divider
    in the state that the idle start-up at 16 does, and it repeats the last period of the run
    before. Each split is placed where the runs' lengths come closest to equal shares.
    """
    total = sum(sequence) + sum(tail)
    cuts = []
    for part in range(1, parts):
        target = total * part / parts
        starts = [k for k in range(1, len(sequence) - 1)
                  if sequence[k] >= IDLE_MODULUS and (not cuts or k > cuts[-1])]
        if not starts:
            raise ValueError(f"the sequence holds too few moduli of 16 or more for {parts} runs")
        cuts.append(min(starts, key=lambda k: abs(sum(sequence[:k + 1]) - target)))
    bounds = [0, *cuts, len(sequence) - 1]
    return [list(sequence[start:end + 1]) for start, end in zip(bounds[:-1], bounds[1:])]


def top_frequency(corner):
    return TOP_MARGIN * RING_TOP_GHZ[corner.process] * 1e9


def write_record(path, corner, figures, cpu_minutes, wall_minutes):
    run = (f"schematic (transistor) divider, {len(FIXED_SEQUENCE)}-period fixed sequence "
           f"in {FIXED_PARTS} runs, the last followed by {figures['mash_cycles']} MASH cycles at frac "
           f"{MASH_FRACTION} at {VCO_HZ / 1e9:g} GHz, and {len(TOP_SEQUENCE)} periods at {figures['top_ghz']} GHz")
    records.write(path, corner, records.version(__file__), run, figures, cpu_minutes, wall_minutes, log)


def options(argv=None):
    parser = argparse.ArgumentParser(prog="divider")
    parser.add_argument("--mash-cycles", type=int, default=MASH_CYCLES,
                        help=f"MASH cycles at frac {MASH_FRACTION} after the fixed sequence")
    parser.add_argument("--max-step-ps", type=float,
                        help=f"maximum time step at {VCO_HZ / 1e9:g} GHz (default {MAX_STEP * 1e12:g} ps, "
                             f"{MAX_STEP_BY_PROCESS['ff'] * 1e12:g} ps at the fast corner)")
    parser.add_argument("--record", help="file to write the result to")
    args, _ = parser.parse_known_args(argv)
    if args.mash_cycles < 0:
        parser.error("--mash-cycles must not be negative")
    if args.max_step_ps is not None and args.max_step_ps <= 0:
        parser.error("--max-step-ps must be positive")
    return args


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    args = options()
    corner = spice.corner_from_environment("divider")
    started = time.monotonic()
    top = top_frequency(corner)
    log(f"corner {corner.name}, {args.mash_cycles} MASH cycles, top frequency "
        f"{top / 1e9:.3f} GHz, work in {corner.workdir}")

    # Run the parts of the fixed sequence, the last with the MASH cycles, at 4 GHz and the top
    # frequency side by side, one ngspice run each
    mash_moduli = [int(m) for m in mash.moduli(MASH_FRACTION, args.mash_cycles)]
    pieces = split_fixed(FIXED_SEQUENCE, mash_moduli)
    names = [f"fixed_{index + 1}" for index in range(len(pieces))]
    step = (args.max_step_ps * 1e-12 if args.max_step_ps is not None
            else MAX_STEP_BY_PROCESS.get(corner.process, MAX_STEP))
    runs = {name: (piece, VCO_HZ, step) for name, piece in zip(names, pieces)}
    runs[names[-1]] = (pieces[-1] + mash_moduli, VCO_HZ, step)
    runs["top"] = (TOP_SEQUENCE, top, 1 / top / STEPS_PER_PERIOD)
    try:
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            jobs = {name: pool.submit(run_sequence, corner, name, *run) for name, run in runs.items()}
            counts = {name: job.result() for name, job in jobs.items()}
        fixed_missed = sum(measure.miscounts(counts[name][:len(piece)], piece)
                           for name, piece in zip(names, pieces))
        mash_missed = (measure.miscounts(counts[names[-1]][len(pieces[-1]):], mash_moduli)
                       if mash_moduli else 0)
        top_missed = measure.miscounts(counts["top"], TOP_SEQUENCE)
    except (spice.SimulationError, ValueError) as error:
        log(f"FAILED: {error}")
        return 1
    top_checked = len(TOP_SEQUENCE)
    fixed_count = len(FIXED_SEQUENCE)

    figures = {"miscounts": fixed_missed + mash_missed + top_missed,
               "fixed_miscounts": fixed_missed,
               "mash_miscounts": mash_missed,
               "top_miscounts": top_missed,
               "cycles_checked": fixed_count + len(mash_moduli) + top_checked,
               "mash_cycles": len(mash_moduli),
               "top_cycles_checked": top_checked,
               "top_ghz": f"{top / 1e9:.3f}"}
    for name, value in figures.items():
        print(f"{name} = {value}")

    # Report run cost
    cpu = cpu_seconds()
    wall_minutes = (time.monotonic() - started) / 60
    log(f"ngspice CPU {cpu / 60:.1f} min, wall {wall_minutes:.1f} min")
    print(f"cpu_s = {cpu:.0f}")
    if args.record:
        write_record(args.record, corner, figures, cpu / 60, wall_minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
