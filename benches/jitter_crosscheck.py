#!/usr/bin/env python3
"""Random jitter cross-check in transient"""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import decks, fitting, jitter, measure, model, records, spice  # noqa: E402
from sdpll import phase_noise as pn  # noqa: E402

PERIOD = 1.0 / jitter.TARGET_HZ
# Edges are read from the same time as the kicks of the sensitivity run
MEASURE_FROM = jitter.LEVELS_AT + jitter.KICKS_FROM
# The sources are switched on a few cycles before the edges are read. Noise over the ring's
# start moved its phase against the floor run's by 6 ps, which the envelope, timed from
# the floor run's edges, cannot follow.
NOISE_ON = round((MEASURE_FROM - 8 * PERIOD) / jitter.HOLD) * jitter.HOLD
CYCLES = 4000
FLOOR_CYCLES = 1000
REPEAT_CYCLES = 40
LAGS = np.arange(1, 101)
# The slope is fitted from lag 2: an edge also moves at once with the noise of the cycle
# before it, which the next edge shares in part, so lag 1 sits off the straight line
FIT_LAGS = LAGS >= 2
LATE_LAGS = LAGS >= 5
QUARTERS = 4
SEED = 4027
DENSITY_MULTIPLE = 1.0
AGREEMENT = 1.5
# DC currents of the check of mean h against df/dI, near 0.2 % of the rail's and 0.1 % of a stage's
DC_CURRENTS = {jitter.RAIL_NODE: 5e-6, jitter.STAGE_NODES[0]: 2e-6}

# wrdata prints 9 digits unless told, which is 10 fs near 1 us
WRITE_DIGITS = "set numdgt=15"


def log(message):
    print(f"jitter_crosscheck: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cycle_reporter(label, cycles):
    """A progress report for spice.run that logs every tenth of the measured cycles."""
    marks = iter(range(cycles // 10, cycles + 1, max(1, cycles // 10)))
    state = {"next": next(marks, None)}

    def report(time_s):
        while state["next"] is not None and time_s >= MEASURE_FROM + state["next"] * PERIOD:
            log(f"{label}: cycle {state['next']} of {cycles}")
            state["next"] = next(marks, None)

    return report


def noise_run(corner, fit, levels, devices, nets, amplitudes, start, period, cycles, stem, seed):
    """The settled ring with the noise sources to cycles after MEASURE_FROM: its waveform and CPU."""
    tstop = MEASURE_FROM + (cycles + 2) * PERIOD
    lines = jitter.settled_ring(corner, fit, levels, tstop)
    lines += jitter.noise_sources(devices, nets, amplitudes, start, period, NOISE_ON)
    names = ["v(xring.n1)", f"v(noise_{devices[0].name})"]
    began = cpu_seconds()
    log(f"{stem} run: {cycles} cycles after {MEASURE_FROM * 1e9:.0f} ns, seed {seed}")
    wave = jitter.ring_transient(corner, f"* ring with seeded device noise, {stem}", lines, tstop, names,
                                 stem, Path(corner.workdir) / stem,
                                 commands=[WRITE_DIGITS, f"setseed {seed}"],
                                 report=cycle_reporter(f"{stem} run", cycles))
    return wave, cpu_seconds() - began


def rising_edges(wave, level, cycles):
    """The first cycles + 1 rising crossings of n1 at level after MEASURE_FROM."""
    edges = measure.crossings(wave["time"], wave["v(xring.n1)"], level, "rise")
    edges = edges[edges > MEASURE_FROM]
    if edges.size < cycles + 1:
        raise spice.SimulationError(f"{edges.size} rising edges of n1 after {MEASURE_FROM * 1e9:.0f} ns, "
                                    f"{cycles + 1} needed")
    return edges[:cycles + 1]


def mid_swing(wave):
    after = wave["time"] > MEASURE_FROM
    values = wave["v(xring.n1)"][after]
    if values.max() - values.min() < 0.1:
        raise spice.SimulationError(f"n1 swings only {values.max() - values.min():.3f} V")
    return 0.5 * (values.max() + values.min())


def sizing_check(wave, source):
    """Unit gaussian samples of a source: count, variance and the correlation of neighbours."""
    samples = jitter.held_values(wave["time"], wave[source], jitter.HOLD, NOISE_ON, wave["time"][-1])
    count = samples.size
    variance = float(np.var(samples))
    neighbour = float(np.corrcoef(samples[1:], samples[:-1])[0, 1])
    distinct = np.unique(samples).size
    bound = 5.0 * np.sqrt(2.0 / count)
    if distinct < 0.999 * count or abs(variance - 1.0) > bound or abs(neighbour) > 5.0 / np.sqrt(count):
        raise spice.SimulationError(f"{source}: {distinct} distinct values in {count} holds, variance "
                                    f"{variance:.4f}, neighbour correlation {neighbour:+.4f}; the source "
                                    f"is not a fresh unit gaussian each hold")
    return count, variance, neighbour


def shown(variance, style):
    """Variances (fs^2) at the first, tenth and last lag."""
    picks = (0, 9, LAGS.size - 1)
    return ", ".join(f"{LAGS[pick]}: " + style.format(variance[pick] * 1e30) for pick in picks)


def write_record(path, corner, run, figures, cpu_minutes, wall_minutes):
    bench = records.version(__file__, also=[records.ROOT / "sdpll"])
    records.write(path, corner, bench, run, figures, cpu_minutes, wall_minutes, log)


def options(argv=None):
    parser = argparse.ArgumentParser(prog="jitter_crosscheck")
    parser.add_argument("--fit", help="model_fit.json of an earlier model run at the corner (default: fit here)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="measured cycles of the noise run")
    parser.add_argument("--multiple", type=float, default=DENSITY_MULTIPLE,
                        help="multiple k of each device's white density that is injected")
    parser.add_argument("--sizing", choices=("cyclostationary", "stationary"), default="cyclostationary",
                        help="scale each source over the cycle by its device's density, or hold it at the mean")
    parser.add_argument("--seed", type=int, default=SEED, help="ngspice random seed of the noise runs")
    parser.add_argument("--record", help="file to write the result to")
    args, _ = parser.parse_known_args(argv)
    if args.cycles < QUARTERS * 4 * LAGS[-1]:
        parser.error(f"--cycles must be at least {QUARTERS * 4 * LAGS[-1]}, four times the longest lag a quarter")
    if not args.multiple > 0:
        parser.error("--multiple must be positive")
    if args.seed <= 0:
        parser.error("--seed must be positive")
    return args


def main():
    args = options()
    corner = spice.corner_from_environment("jitter_crosscheck")
    workdir = Path(corner.workdir)
    started = time.monotonic()
    log(f"corner {corner.name}, {args.sizing} sizing at k = {args.multiple:g}, {args.cycles} cycles, "
        f"work in {workdir}")

    # Fit the blocks, or load an earlier fit, for the band and the settled code
    if args.fit:
        fit = model.load_fit(args.fit)
        log(f"fit from {args.fit}: band {fit.ring.band}")
    else:
        fit = fitting.measure_blocks(corner)
        model.save_fit(fit, workdir / "model_fit.json")
    levels = model.settled_levels(fit, jitter.TARGET_HZ)

    # Measure the impulse sensitivity and the stage devices' noise over the cycle
    sens = jitter.sensitivity(corner, fit, levels, workdir / "kicks")
    log(f"sensitivity: period {sens.period * 1e12:.3f} ps, kick fit residual {sens.residual * 1e15:.1f} fs")
    gains, _ = jitter.dc_gains(corner, fit, levels, DC_CURRENTS, workdir / "dc")
    dc_figures = {}
    for node, gain in gains.items():
        from_h = float(np.mean(sens.nodes[node])) / (2.0 * np.pi)
        log(f"DC check at {node}: mean h / 2 pi {from_h * 1e-9:.1f} MHz/mA, measured df/dI {gain * 1e-9:.1f} MHz/mA")
        dc_figures[f"dc_{node.replace('xring.', '')}_mhz_per_ma_from_h_measured"] = (
            f"{from_h * 1e-9:.4f} {gain * 1e-9:.4f}")
    ports = decks.netlist_ports(corner)
    nets = jitter.ring_nets(jitter.settled_ring(corner, fit, levels, MEASURE_FROM), ports)
    devices = jitter.subckt_devices(Path(corner.netlist).read_text(), "ring", r"stage")
    voltages = jitter.device_voltages(sens, devices, nets, corner.vdd)
    density, _, _ = jitter.device_noise(corner, devices, voltages, workdir / "device_noise", "stage_noise")
    white, _ = jitter.split_density(density)
    differences = [jitter.device_sensitivity(sens, device, nets) for device in devices]
    log(f"{len(devices)} stage devices: " + ", ".join(
        f"{d.name} {np.mean(w) * 1e24:.0f}e-24 A^2/Hz" for d, w in zip(devices, white)))

    # Size each source from its device's white density
    if args.sizing == "cyclostationary":
        injected = args.multiple * white
    else:
        injected = args.multiple * np.repeat(white.mean(axis=1, keepdims=True), white.shape[1], axis=1)
    amplitudes = pn.held_sample_sigma(injected, jitter.HOLD)
    log(f"sources held {jitter.HOLD * 1e12:.3f} ps, RMS {amplitudes.min() * 1e6:.3g} to "
        f"{amplitudes.max() * 1e6:.3g} uA")

    def coefficient(offset):
        return sum(pn.white_cyclostationary(difference, pn.density_at_offset(each, offset))
                   for difference, each in zip(differences, injected))

    try:
        # Run the same deck with silent sources for the numerical floor and the cycle's timing
        floor_wave, floor_cpu = noise_run(corner, fit, levels, devices, nets, np.zeros_like(amplitudes),
                                          0.0, PERIOD, FLOOR_CYCLES, "floor", args.seed)
        level = mid_swing(floor_wave)
        floor_edges = rising_edges(floor_wave, level, FLOOR_CYCLES)
        index = np.arange(floor_edges.size)
        period, _ = np.polyfit(index, floor_edges, 1)
        start = float(floor_edges[0])
        floor_variance = pn.accumulated_variance(floor_edges, LAGS)
        floor_slope, floor_intercept = pn.diffusion_slope(LAGS[FIT_LAGS], floor_variance[FIT_LAGS])
        log(f"floor: period {period * 1e12:.4f} ps, {floor_slope * 1e30:.2f} fs^2 a cycle, "
            f"{floor_intercept * 1e30:.2f} fs^2 at no lag, {floor_cpu:.0f} s CPU")

        # Run the noise, and a short rerun that must give the same edges
        wave, noise_cpu = noise_run(corner, fit, levels, devices, nets, amplitudes, start, period,
                                    args.cycles, "noise", args.seed)
        edges = rising_edges(wave, level, args.cycles)
        repeat_wave, repeat_cpu = noise_run(corner, fit, levels, devices, nets, amplitudes, start, period,
                                            REPEAT_CYCLES, "repeat", args.seed)
        repeat_edges = rising_edges(repeat_wave, level, REPEAT_CYCLES)
        rerun_ps = float(np.max(np.abs(repeat_edges - edges[:repeat_edges.size]))) * 1e12
        if rerun_ps > 0:
            raise spice.SimulationError(f"the rerun moved the first {repeat_edges.size} edges by up to "
                                        f"{rerun_ps:.3g} ps")
        count, sample_variance, neighbour = sizing_check(wave, f"v(noise_{devices[0].name})")
    except (spice.SimulationError, ValueError) as error:
        log(f"FAILED: {error}")
        return 1

    # Measure the accumulated variance, over the record and over each quarter of it
    variance = pn.accumulated_variance(edges, LAGS)
    slope, intercept = pn.diffusion_slope(LAGS[FIT_LAGS], variance[FIT_LAGS])
    late_slope, _ = pn.diffusion_slope(LAGS[LATE_LAGS], variance[LATE_LAGS])
    np.savetxt(workdir / "accumulated_variance.txt", np.column_stack([LAGS, floor_variance, variance]),
               header="lag_cycles floor_s2 noise_s2")
    quarter = args.cycles // QUARTERS
    quarters = [pn.diffusion_slope(LAGS[FIT_LAGS], pn.accumulated_variance(
                    edges[q * quarter:(q + 1) * quarter + 1], LAGS[FIT_LAGS]))[0] for q in range(QUARTERS)]

    # Predict it from the sensitivity, at the envelope's measured offset from the ring at each edge
    cycles_since = (edges - start) / period
    offsets = cycles_since - np.round(cycles_since)
    nominal = coefficient(0.0)
    if args.sizing == "cyclostationary":
        grid = np.round(offsets, 4)
        values = {value: coefficient(value) for value in np.unique(grid)}
        averaged = float(np.mean([values[value] for value in grid]))
    else:
        averaged = nominal
    predicted = pn.cycle_variance(averaged, period)
    ratio = slope / predicted
    passed = 1.0 / AGREEMENT <= ratio <= AGREEMENT

    figures = {
        "sizing": args.sizing,
        "density_multiple": f"{args.multiple:g}",
        "seed": args.seed,
        "cycles": args.cycles,
        "fitted_lags": f"{LAGS[FIT_LAGS][0]} to {LAGS[FIT_LAGS][-1]}",
        "period_ps": f"{period * 1e12:.4f}",
        "coefficient_estimate_rad2_per_s": f"{nominal / args.multiple:.4g}",
        "estimate_l_1mhz_dbc_per_hz": f"{pn.single_sideband_dbc(pn.phase_from_coefficient([1e6], nominal / args.multiple))[0]:.1f}",
        "coefficient_injected_rad2_per_s": f"{averaged:.4g}",
        "envelope_offset_cycles": f"{offsets.min():+.4f} to {offsets.max():+.4f}, mean {offsets.mean():+.4f}",
        "predicted_fs2_per_cycle": f"{predicted * 1e30:.1f}",
        "predicted_nominal_fs2_per_cycle": f"{pn.cycle_variance(nominal, period) * 1e30:.1f}",
        "measured_fs2_per_cycle": f"{slope * 1e30:.1f}",
        f"measured_from_lag_{LAGS[LATE_LAGS][0]}_fs2_per_cycle": f"{late_slope * 1e30:.1f}",
        "measured_quarters_fs2_per_cycle": " ".join(f"{q * 1e30:.1f}" for q in quarters),
        "measured_intercept_fs2": f"{intercept * 1e30:.1f}",
        "measured_variance_fs2_at_lags": shown(variance, "{:.1f}"),
        "ratio": f"{ratio:.3f}",
        "floor_fs2_per_cycle": f"{floor_slope * 1e30:.2f}",
        "floor_intercept_fs2": f"{floor_intercept * 1e30:.2f}",
        "floor_variance_fs2_at_lags": shown(floor_variance, "{:.2f}"),
        **dc_figures,
        "source_samples": count,
        "source_variance": f"{sample_variance:.4f}",
        "source_neighbour_correlation": f"{neighbour:+.4f}",
        "rerun_edges_compared": repeat_edges.size,
        "rerun_largest_move_ps": f"{rerun_ps:g}",
        "cpu_s_floor_noise_repeat": f"{floor_cpu:.0f} {noise_cpu:.0f} {repeat_cpu:.0f}",
        "result": "pass" if passed else "FAIL",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")

    cpu = cpu_seconds()
    wall_minutes = (time.monotonic() - started) / 60
    log(f"ngspice CPU {cpu / 60:.1f} min, wall {wall_minutes:.1f} min")
    print(f"cpu_s = {cpu:.0f}")
    if args.record:
        run = (f"ring and bias at band {fit.ring.band} and the settled code, trap at "
               f"{jitter.STEPS_PER_CYCLE} steps a cycle, a trrandom current across each of the "
               f"{len(devices)} stage devices held {jitter.HOLD * 1e12:.2f} ps a sample, every sample drawn "
               f"from the one generator of ngspice that setseed seeds; the floor run "
               f"({FLOOR_CYCLES} cycles) is the same deck with every source at zero")
        write_record(args.record, corner, run, figures, cpu / 60, wall_minutes)
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.FitError, ValueError) as failure:
        log(f"failed: {failure}")
        sys.exit(1)
