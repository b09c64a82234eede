#!/usr/bin/env python3
"""Band steps of the band search on the bias and ring"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from sdpll import band_search, fitting, measure, records, rtl, spice  # noqa: E402

RSCALE = 1.15
CSCALE = 1.10
CODE = ring.CELLS // 2
LIMIT = 0.5
DRIFT_SPAN = 50e-9
DRIFT_LIMIT = 0.05
SIMULATED = 150e-9
SETTLED_RUN = 500e-9
REPORT_EVERY = 100e-9
MAX_PLANS = 6
LINES_SPAN = 20e-9
SETTLING_BLOCK = 5e-9
SETTLING_TOLERANCE = 0.05

# The bias sees a new band one reference cycle after the search sets it, through the
# sequencer's band register, and the search reads div_clk two cycles late through the Gray
# synchroniser. The window therefore opens SETTLE - 3 cycles after the bias's band change and
# closes 3 cycles before the next one.
BAND_LATENCY = 1
COUNT_LATENCY = 2
NEIGHBOUR_CYCLES = 1

NAMES = ["v(out)", "v(iband)", "v(xbias.mf)", "v(xbias.vband)", "v(vcell)"]
WRITE_DIGITS = "set numdgt=12"


def log(message):
    print(f"bandstep: {message}", file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def search_timing():
    """SETTLE and MEASURE of the band search, in reference cycles."""
    return (rtl.parameter(rtl.BAND_SEARCH, "SETTLE"), rtl.parameter(rtl.BAND_SEARCH, "MEASURE"))


def timeline(count, settle, measure_cycles, simulated, period=fitting.T_REF):
    """Band change, window and stop of each of count trials in one run, in s.

    Each trial simulates its settle and the first `simulated` of its window, and the next band
    follows the cycles that the search spends after the window. The fifth trial is the
    neighbour trial, which starts one cycle later.
    """
    trials = []
    change = 0.0
    for index in range(count):
        opens = change + (settle - BAND_LATENCY - COUNT_LATENCY) * period
        closes = opens + measure_cycles * period
        stop = min(opens + simulated, closes)
        trials.append({"change": change, "opens": opens, "closes": closes, "stop": stop})
        gap = BAND_LATENCY + COUNT_LATENCY + (NEIGHBOUR_CYCLES if index + 1 == 4 else 0)
        change = stop + gap * period
    return trials


def plan(known, settled_count, target):
    """Bands of the whole search from the (band, count) trials known, the rest from settled counts."""
    trials = list(known)
    band = band_search.next_trial(trials, target)
    while band is not None:
        trials.append((band, settled_count(band)))
        band = band_search.next_trial(trials, target)
    return [band for band, _ in trials]


def transient(corner, stem, bands, starts, stop, progress=None):
    """Ring and bias at code 16 with preset high, one band a segment: the waveform and its CPU."""
    count = len(bands)

    # Hold n1 for the operating point, because with preset high the released nodeset did not
    # converge at some bands at the fast corner
    lines = ring.testbench(bands, [CODE] * count, [corner.vdd] * count, [None] * count,
                           list(starts) + [stop], preset=True, held_start=True)

    # Solve with KLU, because with n1 held the default solver still missed three bands at the
    # fast corner once vcell carried a filter, and KLU found every band with and without it
    lines.append(".option klu")
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.6g} 0 {ring.MAX_STEP:.3g}", WRITE_DIGITS,
                                                   "wrdata wave.txt " + " ".join(NAMES))
    workdir = Path(corner.workdir) / stem
    began = child_cpu_seconds()
    spice.run(spice.deck(corner, f"* band steps, {stem}", body), stem, workdir, expect=["wave.txt"],
              report=progress)
    wave = spice.read_wrdata(workdir / "wave.txt", NAMES)
    spice.check_end(wave, stop, ring.MAX_STEP)
    return wave, child_cpu_seconds() - began


def rising_edges(corner, wave, start, stop):
    """Rising edges of out between start and stop, after a check that the ring runs there."""
    try:
        ring.frequency(wave["time"], wave["v(out)"], max(start, stop - DRIFT_SPAN), stop, 0.0, corner.vdd)
    except ring.MeasurementError as failure:
        raise band_search.CountError(f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns: {failure}") from None
    edges = measure.crossings(wave["time"], wave["v(out)"], corner.vdd / 2, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def reporter(label, marks):
    """A progress report for spice.run that logs each of the named times once."""
    marks = sorted(marks)
    state = {"next": 0}

    def report(time_s):
        while state["next"] < len(marks) and time_s >= marks[state["next"]][0]:
            log(f"{label}: {marks[state['next']][1]}")
            state["next"] += 1

    return report


def settled_meter(corner, measure_cycles, ratio, cpu):
    """A function that gives a band's settled count from a run of it alone, and the table it fills."""
    settled = {}

    def settled_count(band):
        if band not in settled:
            marks = [(at, f"{at * 1e9:.0f} ns") for at in np.arange(REPORT_EVERY, SETTLED_RUN, REPORT_EVERY)]
            wave, seconds = transient(corner, f"settled_band{band:02d}", [band], [0.0], SETTLED_RUN,
                                      reporter(f"band {band} alone", marks))
            cpu[f"settled band {band}"] = seconds
            edges = rising_edges(corner, wave, 0.0, SETTLED_RUN)
            frequency, drift = band_search.settled_frequency(edges, DRIFT_SPAN, measure_cycles * fitting.T_REF,
                                                             ratio, DRIFT_LIMIT)
            settled[band] = {"count": frequency * measure_cycles * fitting.T_REF / ratio,
                             "frequency": frequency, "drift": drift}
            log(f"band {band} alone from its operating point: {frequency / 1e9:.5f} GHz at "
                f"{SETTLED_RUN * 1e9:.0f} ns, settled count {settled[band]['count']:.3f} "
                f"(drift over one window {drift:+.4f} count), {seconds:.0f} CPU s")
        return settled[band]["count"]

    return settled_count, settled


def trial_counts(corner, wave, bands, trials, ratio, target):
    """Count of each trial in order, until the search's own decision departs from the run's bands.

    Returns the counts and the index of the first trial after which the search would measure
    another band than the run does (None when every decision agrees).
    """
    counts = []
    for index, (band, trial) in enumerate(zip(bands, trials)):
        edges = rising_edges(corner, wave, trial["change"], trial["stop"])
        found = band_search.window_count(edges, trial["opens"], trial["closes"], ratio, DRIFT_SPAN, DRIFT_LIMIT)

        # Average the bias lines over the trial's last few ns, since the rail carries the ring's ripple
        last = (wave["time"] >= trial["stop"] - LINES_SPAN) & (wave["time"] <= trial["stop"])
        found["lines"] = {name: float(np.mean(wave[name][last])) for name in NAMES[1:]}
        tolerance = SETTLING_TOLERANCE * ratio / (trial["closes"] - trial["opens"])
        final = band_search.end_frequency(edges, DRIFT_SPAN)[0]
        found["settling"] = band_search.settling_time(edges, trial["change"], final, tolerance, SETTLING_BLOCK)
        counts.append(found)
        following = band_search.next_trial([(b, c["count"]) for b, c in zip(bands, counts)], target)
        expected = bands[index + 1] if index + 1 < len(bands) else None
        if following != expected:
            return counts, index
    return counts, None


def options(argv=None):
    parser = argparse.ArgumentParser(prog="bandstep")
    parser.add_argument("--simulate-ns", type=float, default=SIMULATED * 1e9,
                        help="part of each count window that is simulated, in ns")
    parser.add_argument("--record", help="file to write the result to")
    args, _ = parser.parse_known_args(argv)
    if not 2 * DRIFT_SPAN * 1e9 <= args.simulate_ns:
        parser.error(f"--simulate-ns must be at least {2 * DRIFT_SPAN * 1e9:.0f}")
    return args


def corner_with_passives(argv):
    """The named corner with resistors at +15 % and capacitors at +10 % unless told otherwise."""
    argv = list(argv)
    for option, value in (("--rscale", RSCALE), ("--cscale", CSCALE)):
        if not any(word == option or word.startswith(option + "=") for word in argv):
            argv += [option, f"{value:g}"]
    return spice.corner_from_environment("bandstep", argv)


def step_bands(corner, simulated):
    """Trials of the search on transistors against each band alone: bands, counts, settled counts, runs, CPU."""
    settle, measure_cycles = search_timing()
    ratio = fitting.RATIO
    target = measure_cycles
    log(f"search: SETTLE {settle} and MEASURE {measure_cycles} reference cycles of {fitting.T_REF * 1e9:g} ns; "
        f"each trial's window opens {settle - BAND_LATENCY - COUNT_LATENCY} cycles after the bias sees its band, "
        f"and {simulated * 1e9:.0f} ns of it are simulated")

    # Settled counts along the search's path
    cpu = {}
    settled_count, settled = settled_meter(corner, measure_cycles, ratio, cpu)
    bands = plan([], settled_count, target)
    log(f"bands from the settled counts: {', '.join(map(str, bands))}")

    # Step the bands in one run, and again from a decision that departs, with the new bands
    for attempt in range(1, MAX_PLANS + 1):
        trials = timeline(len(bands), settle, measure_cycles, simulated)
        stop = trials[-1]["stop"]
        marks = [(trial["change"], f"band {band} from {trial['change'] * 1e9:.0f} ns")
                 for band, trial in zip(bands, trials)]
        marks += [(trial["opens"], f"band {band} window opens") for band, trial in zip(bands, trials)]
        log(f"run {attempt}: bands {', '.join(map(str, bands))}, {stop * 1e9:.0f} ns")
        wave, seconds = transient(corner, f"steps{attempt}", bands, [trial["change"] for trial in trials], stop,
                                  reporter(f"run {attempt}", marks))
        cpu[f"band steps, run {attempt}"] = seconds
        counts, departs = trial_counts(corner, wave, bands, trials, ratio, target)
        if departs is None:
            break
        known = [(band, found["count"]) for band, found in zip(bands, counts)]
        bands = plan(known, settled_count, target)
        log(f"run {attempt}: band {known[departs][0]} counts {known[departs][1]:.3f}, so the search goes on "
            f"with bands {', '.join(map(str, bands[departs + 1:]))}")
    else:
        raise band_search.CountError(f"the search's bands still changed after {MAX_PLANS} runs")

    for number, (band, found) in enumerate(zip(bands, counts), start=1):
        lines = found["lines"]
        log(f"trial {number}: band {band}, within {SETTLING_TOLERANCE} count of its last frequency "
            f"{found['settling'] * 1e9:.0f} ns after the band change; {found['carried'] * 1e9:.0f} ns of the "
            f"window carried at {found['frequency'] / 1e9:.5f} GHz, drift {found['drift']:+.4f} count; over its "
            f"last {LINES_SPAN * 1e9:.0f} ns rail {lines['v(iband)']:.4f} V, vband {lines['v(xbias.vband)']:.4f} V, "
            f"vcell {lines['v(vcell)']:.4f} V, mf {lines['v(xbias.mf)'] * 1e3:.3f} mV")
    for name, seconds in cpu.items():
        log(f"CPU {name}: {seconds:.0f} s")
    return {"bands": bands, "counts": counts, "settled": settled, "runs": attempt, "target": target}


def compare(result):
    """Figures of the trials against their bands alone, the worst difference first."""
    bands, counts, settled, target = result["bands"], result["counts"], result["settled"], result["target"]
    differences = [found["count"] - settled[band]["count"] for band, found in zip(bands, counts)]
    worst = max(range(len(differences)), key=lambda index: abs(differences[index]))
    chosen = band_search.chosen_band([(band, found["count"]) for band, found in zip(bands, counts)], target)
    return {
        "bands": " ".join(map(str, bands)),
        "band_chosen": chosen,
        "counts": " ".join(f"{found['count']:.3f}" for found in counts),
        "settled_counts": " ".join(f"{settled[band]['count']:.3f}" for band in bands),
        "differences": " ".join(f"{difference:+.3f}" for difference in differences),
        "drifts": " ".join(f"{found['drift']:+.4f}" for found in counts),
        "worst_difference_count": f"{abs(differences[worst]):.3f}",
        "worst_trial": f"{worst + 1} (band {bands[worst]})",
        "runs": result["runs"],
        "result": "pass" if abs(differences[worst]) <= LIMIT else "miss",
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = options(argv)
    corner = corner_with_passives(argv)
    started = time.monotonic()
    began = child_cpu_seconds()
    simulated = args.simulate_ns * 1e-9
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, rscale {corner.rscale:g}, "
        f"cscale {corner.cscale:g}, in {corner.workdir}")
    run = (f"ring and bias on transistors at code {CODE} with preset high, resistors x{corner.rscale:g} and "
           f"capacitors x{corner.cscale:g}, prop from its divider, the divider and outbuf loads; bands stepped in "
           f"the search's order, each trial simulated through its settle and {simulated * 1e9:.0f} ns of its "
           f"window and carried on at its last frequency, the drift over the last {DRIFT_SPAN * 1e9:.0f} ns "
           f"carried on linearly held under {DRIFT_LIMIT} count; each band alone for "
           f"{SETTLED_RUN * 1e9:.0f} ns; every run from its operating point with the ring's n1 held at 0 V")

    def record(figures):
        if args.record:
            bench = records.version(__file__, also=[records.ROOT / "sdpll", records.ROOT / "benches" / "ring.py",
                                                    records.ROOT / "circuits"])
            records.write(args.record, corner, bench, run, figures, (child_cpu_seconds() - began) / 60,
                          (time.monotonic() - started) / 60, log)

    try:
        result = step_bands(corner, simulated)
    except (spice.SimulationError, band_search.CountError, rtl.ParameterError) as failure:
        record({"result": f"failed: {failure}".splitlines()[0], "cpu_s": f"{child_cpu_seconds() - began:.0f}"})
        raise
    figures = compare(result)
    figures["cpu_s"] = f"{child_cpu_seconds() - began:.0f}"

    print("trial band count settled difference")
    for number, (band, count, settled, difference) in enumerate(zip(
            figures["bands"].split(), figures["counts"].split(), figures["settled_counts"].split(),
            figures["differences"].split()), start=1):
        print(f"{number} {band} {count} {settled} {difference}")
    near = [band for band, found in zip(result["bands"], result["counts"])
            if abs(found["count"] - result["target"]) < 1]
    if near:
        log(f"bands {', '.join(map(str, near))} count within 1 of {result['target']}, where the divider's "
            f"phase decides the integer count")
    for name in ("band_chosen", "worst_difference_count", "worst_trial", "result", "cpu_s"):
        print(f"{name} = {figures[name]}")
    record(figures)
    log(f"worst difference {figures['worst_difference_count']} count at trial {figures['worst_trial']} "
        f"against {LIMIT}: {figures['result']}")
    return 0 if figures["result"] == "pass" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, band_search.CountError, rtl.ParameterError) as failure:
        log(f"failed: {failure}")
        sys.exit(1)
