#!/usr/bin/env python3
"""Behavioural loop bench"""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import behavioural, measure, spice  # noqa: E402

BEHAVIOURAL = spice.CIRCUITS / "behavioural"
TWINS = ["pfd_ideal", "cp1_ideal", "cp2_ideal", "storage_array_ideal"]

CELLS = 32
RATIO = 16
F_REF = 250e6
T_REF = 1 / F_REF
TARGET_GHZ = 4.0

# First-cut loop values
KSTEP_GHZ = 0.009
KPROP_GHZ_PER_V = 1.5
SETTLED_CODE = 16.3
SHAPE_B = [-1.0, 0.15, 0.55, 2.0]
SHAPE_ON = [1.0, 1.0, 0.0, 0.0]
ICP1_R = 42.5e-6 * 4e3
I2 = 3.6e-6
CS = 200e-15

# Run
LEAD = 100e-12
FIRST_REF = 3 * T_REF
CYCLES = 500
EDGE = 15e-12
SOURCE_OHMS = 1000
# Keep the step at most 1.5 times the 20 ps latch time constant of pfd_ideal, because a longer
# trap step gives a holding latch a second solution that a retried step can land on.
MAX_STEP = 30e-12
WINDOW = 16
STEP_CYCLES = 16
SPUR_PERIODS = 64
SPUR_GRID = 0.5e-12
SHOWN_CELLS = 4


def log(message):
    print(f"loop_behavioural: {message}", file=sys.stderr, flush=True)


def frequency_table():
    """Ring frequency in GHz with 0 to 32 cells on, settling at SETTLED_CODE."""
    return TARGET_GHZ + KSTEP_GHZ * (np.arange(CELLS + 1) - SETTLED_CODE)


def loop_constants(corner):
    """Crossover, integral gain and damping of the linear loop at the corner."""
    kb = KSTEP_GHZ * 1e9 / (SHAPE_B[2] - SHAPE_B[1])
    wc = KPROP_GHZ_PER_V * 1e9 * ICP1_R / RATIO
    ki = kb * (I2 / corner.rscale) / (CS * corner.cscale) / RATIO
    return {"wc": wc, "ki": ki, "zeta": wc / (2 * math.sqrt(ki)), "kb": kb}


def step_prediction(wc, ki, offset0, drift0, times):
    """Offset of the second-order loop e'' + wc e' + ki e = 0 at the given times.

    offset0 is the starting fb-minus-ref offset in seconds and drift0 the
    free-running drift of that offset in seconds per second.
    """
    slope0 = drift0 - wc * offset0
    disc = wc * wc / 4 - ki
    times = np.asarray(times, dtype=float)
    if disc > 0:
        root = math.sqrt(disc)
        r1, r2 = -wc / 2 + root, -wc / 2 - root
        a = (slope0 - r2 * offset0) / (r1 - r2)
        return a * np.exp(r1 * times) + (offset0 - a) * np.exp(r2 * times)
    if disc == 0:
        r = -wc / 2
        return (offset0 + (slope0 - r * offset0) * times) * np.exp(r * times)
    wd = math.sqrt(-disc)
    r = -wc / 2
    return np.exp(r * times) * (offset0 * np.cos(wd * times)
                                + (slope0 - r * offset0) / wd * np.sin(wd * times))


def whole_crossings(time_axis, cycles):
    """Times where a rising cycle count passes each whole number."""
    time_axis, cycles = measure._waveform(time_axis, cycles)
    if np.any(np.diff(cycles) < 0):
        raise ValueError("the cycle count falls")
    targets = np.arange(math.floor(cycles[0]) + 1, math.ceil(cycles[-1]), dtype=float)
    if targets.size == 0:
        raise ValueError("the cycle count passes no whole number")
    return np.interp(targets, cycles, time_axis)


def settle_time(ref_edges, fb_edges, out_edges, window=WINDOW):
    """End of the first lock window after which every later window is locked, or None."""
    ref = np.asarray(ref_edges, dtype=float)
    settled = None
    for last in range(window, ref.size):
        flag, _ = measure.locked(ref[:last + 1], fb_edges, out_edges, ratio=RATIO,
                                 window=window)
        if not flag:
            settled = None
        elif settled is None:
            settled = ref[last]
    return settled


def pulse_widths(time_axis, value, level, start):
    """High times of the pulses that rise after start."""
    rises = measure.crossings(time_axis, value, level, "rise")
    falls = measure.crossings(time_axis, value, level, "fall")
    rises = rises[rises > start]
    falls = falls[falls > start]
    if rises.size == 0:
        raise ValueError("no pulse after the start")
    after = np.searchsorted(falls, rises)
    keep = after < falls.size
    return falls[after[keep]] - rises[keep]


def sources(corner):
    vdd = corner.vdd
    high = T_REF / 2 - EDGE
    en_time = FIRST_REF - T_REF / 2
    trims = "\n".join(f"Vtrim{pump}_{k} trim{pump}_{k} 0 {vdd if k == 3 else 0}"
                      for pump in (1, 2) for k in range(4))
    return f"""Vdd vdd 0 {vdd}
Vref ref_pad 0 PULSE(0 {vdd} {FIRST_REF - EDGE / 2:.6e} {EDGE} {EDGE} {high:.6e} {T_REF:.6e})
Rref ref_pad ref {SOURCE_OHMS}
Ven en_pad 0 PWL(0 0 {en_time:.6e} 0 {en_time + EDGE:.6e} {vdd})
Ren en_pad en {SOURCE_OHMS}
Vpreset preset 0 0
{trims}"""


def loop_deck(corner, levels, phase0, tstop, shown):
    twin = behavioural.oscillator_divider(frequency_table(), SHAPE_B, SHAPE_ON,
                                          KPROP_GHZ_PER_V, corner.vdd / 2, ratio=RATIO,
                                          name="ring_divider_twin")
    b_nets = " ".join(f"b{k}" for k in range(1, CELLS + 1))
    a_nets = " ".join(f"a{k}" for k in range(1, CELLS + 1))
    trim1 = " ".join(f"trim1_{k}" for k in range(4))
    trim2 = " ".join(f"trim2_{k}" for k in range(4))
    includes = "\n".join(f".include {BEHAVIOURAL / (name + '.sp')}" for name in TWINS)

    # Start every a line at its settled value, so no cell is clamped in the first steps
    initial = [("prop", corner.vdd / 2), ("phase", phase0)]
    initial += [(f"b{k}", level) for k, level in enumerate(levels, start=1)]
    initial += [(f"a{k}", corner.vdd if level < corner.vdd / 2 else 0.0)
                for k, level in enumerate(levels, start=1)]
    ics = "\n".join(f".ic v({net})={value:.6g}" for net, value in initial)

    wires = "\n".join(f"Cw_{net} {net} 0 {{1f*wire_scale}}"
                      for net in ("ref", "fb", "up", "dn", "prop", "en"))
    wires += "\n" + "\n".join(f"Cw_{net} {net} 0 {{8f*wire_scale}}"
                              for net in ("upc", "dnc"))
    vectors = ["v(ref)", "v(phase)", "v(prop)", "v(xosc.on)", "v(up)", "v(dn)"]
    vectors += [f"v(b{k})" for k in shown]
    body = f"""
{includes}
{twin}
{sources(corner)}

xpfd ref fb en up upb dn dnb vdd 0 pfd_ideal
xcp1 up upb dn dnb {trim1} icp1 prop vdd 0 cp1_ideal
xcp2 up upb dn dnb {trim2} icp2 upc upcb dnc dncb vbp2 vbn2 vdd 0 cp2_ideal
xarray {b_nets} {a_nets} upc upcb dnc dncb vbp2 vbn2 preset vdd 0 storage_array_ideal
xosc {b_nets} prop fb phase fvco vdd 0 ring_divider_twin

{wires}
{ics}
.options method=trap trtol=1
""" + spice.control("save " + " ".join(vectors),
                    f"tran 1p {tstop:.6e} 0 {MAX_STEP:.3e} uic",
                    "wrdata loop.txt " + " ".join(vectors))
    return spice.deck(corner, "* sdpll loop, behavioural blocks", body), vectors


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = spice.corner_from_environment("loop_behavioural")
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, folder {corner.workdir}")

    # Start one cell below the settled code
    table = frequency_table()
    levels, code0 = behavioural.settled_state(table, TARGET_GHZ, SHAPE_B, SHAPE_ON,
                                              corner.vdd, offset_cells=-1.0)
    f0 = float(np.interp(code0, np.arange(CELLS + 1), table)) * 1e9
    phase0 = 3 - (FIRST_REF + LEAD) * f0 / RATIO
    active = int(np.argmax(levels > 0))
    shown = list(range(active, active + SHOWN_CELLS))
    log(f"start code {code0:.3f}, cell {active + 1} at {levels[active]:.4f} V, "
        f"ring {f0 / 1e9:.5f} GHz")

    # Run the deck
    tstop = FIRST_REF + CYCLES * T_REF + T_REF / 2
    text, vectors = loop_deck(corner, levels, phase0, tstop, [k + 1 for k in shown])
    log(f"running {CYCLES} reference cycles, {tstop * 1e6:.3f} us")
    started = time.monotonic()
    spice.run(text, "loop", corner.workdir, expect=["loop.txt"])
    log(f"ngspice done in {time.monotonic() - started:.1f} s")
    wave = spice.read_wrdata(corner.workdir / "loop.txt", vectors)
    spice.check_end(wave, tstop, MAX_STEP)
    t = wave["time"]
    log(f"{t.size} time points")

    # Edges
    ref = measure.crossings(t, wave["v(ref)"], corner.vdd / 2, "rise")
    fb_all = whole_crossings(t, wave["v(phase)"])
    out = whole_crossings(t, RATIO * wave["v(phase)"])
    fb = fb_all[fb_all > ref[0] - T_REF / 2]
    if abs(ref[0] - FIRST_REF) > 5e-12:
        raise ValueError(f"first reference edge at {ref[0]:.4e} s, expected {FIRST_REF:.4e} s")

    # Lock over the last window
    flag, details = measure.locked(ref, fb, out, ratio=RATIO, window=WINDOW)
    if not details["paired"]:
        log(f"no pairing in the last window: {details.get('reason')}")
    log(f"offset spread {details['offset_spread'] * 1e12:.3f} ps, "
        f"frequency error {details['freq_error_ppm']:.2f} ppm")
    counts = measure.div_counts(out, ref[-(WINDOW + 1):])
    div_count = int(counts[np.argmax(np.abs(counts - RATIO))])
    settled = settle_time(ref, fb, out)

    # First-cycle correction and array movement
    period_change = measure.period_change(fb_all, ref[0])
    cells_moved = float(wave["v(xosc.on)"][-1] - wave["v(xosc.on)"][0])
    log(f"cells on {wave['v(xosc.on)'][0]:.3f} at start, {wave['v(xosc.on)'][-1]:.3f} at end")

    # Reference spur of the ring output rebuilt from the phase
    grid = np.arange(t[-1] - SPUR_PERIODS * T_REF - 10 * SPUR_GRID, t[-1], SPUR_GRID)
    ring_out = np.cos(2 * np.pi * RATIO * np.interp(grid, t, wave["v(phase)"]))
    spur = measure.spur_dbc(grid, ring_out, F_REF, RATIO * F_REF, SPUR_PERIODS)

    # Reset overlap in the last window
    window_start = ref[-(WINDOW + 1)]
    overlap = np.median(np.minimum.reduce([
        pulse_widths(t, wave["v(up)"], corner.vdd / 2, window_start)[:WINDOW],
        pulse_widths(t, wave["v(dn)"], corner.vdd / 2, window_start)[:WINDOW]]))

    # Phase-step response against the second-order loop
    constants = loop_constants(corner)
    offsets = measure.offsets(ref[:STEP_CYCLES], fb[:STEP_CYCLES])
    drift0 = 1 - f0 / (RATIO * F_REF)
    predicted = step_prediction(constants["wc"], constants["ki"], LEAD, drift0,
                                ref[:STEP_CYCLES] - ref[0])
    step_error = measure.model_error_pct(offsets, predicted)
    log(f"wc {constants['wc']:.4g} rad/s ({constants['wc'] / 2 / math.pi / 1e6:.3f} MHz), "
        f"Ki {constants['ki']:.4g} s^-2, zeta {constants['zeta']:.3f}")
    log("cycle  measured_ps  predicted_ps")
    for cycle in range(8):
        log(f"{cycle:5d}  {offsets[cycle] * 1e12:11.2f}  {predicted[cycle] * 1e12:12.2f}")

    figures = {
        "locked": int(flag),
        "div_count": div_count,
        "offset_mean_ps": details["offset_mean"] * 1e12,
        "array_cells_moved": cells_moved,
        "fb_period_change_ps": period_change * 1e12,
        "ref_spur_dbc": spur["spur_dbc"],
        "settle_time_ns": (settled - ref[0]) * 1e9 if settled is not None else math.nan,
        "overlap_ps": overlap * 1e12,
        "wc_mhz": constants["wc"] / 2 / math.pi / 1e6,
        "ki_per_s2": constants["ki"],
        "zeta": constants["zeta"],
        "step_error_pct": step_error,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Fail on a figure that could not be measured
    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    if missing:
        log(f"not measured: {', '.join(missing)}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
