#!/usr/bin/env python3
"""Loop bench"""

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import behavioural, fitting, measure, model, spice  # noqa: E402
from sdpll.trim_table import TRIM_TABLE  # noqa: E402

CELLS = 32
RATIO = 16
F_REF = 250e6
T_REF = 1 / F_REF
TARGET_HZ = 4.0e9
LEAD = 100e-12
START_OFFSET_CELLS = -0.5
SETTLE_CYCLES = 320
# Both pumps at their nominal codes unless --table-trims asks for the trim table's (set once in main)
TABLE_TRIMS = False
CHECK_CYCLES = 10
PASS_TIME = 20e-9
START_UP = 2e-9
# Hold mf at its operating point through the start-up (see transistor_deck)
MF_HOLD = START_UP
PERIOD_TOLERANCE = 10e-12
LEAD_TOLERANCE = 20e-12
STEP_SKEW = 0.5e-12
PROBE_AT = 1e-9
PROBE_WIDTH = 1e-9
EDGE = 15e-12
SOURCE_OHMS = 1000
COMPARE_CYCLES = 64
SPUR_PERIODS = 16
SETTLE_MAX_STEP = 40e-12
# Cells each side of the active one that both loop runs keep on transistors
HELD_MARGIN = 2
WINDOW_RAIL_MARGIN = 0.05
REPORT_CYCLES = 20
CHECK_MAX_STEP = 4e-12
SPUR_PERIODS_CHECK = 8
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.MULTILINE)


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def b_nets(prefix=""):
    return " ".join(f"{prefix}b{k}" for k in range(1, CELLS + 1))


def a_nets():
    return " ".join(f"a{k}" for k in range(1, CELLS + 1))


# Stimulus

def pump_trims(band, table_trims=False):
    """cp1 and cp2 codes of a run: nominal, as while the loop acquires, or the table's of LOCKED."""
    return tuple(TRIM_TABLE[band]) if table_trims else (model.CP1_NOMINAL, model.CP2_NOMINAL)


def logic_sources(corner, band, enable_at=None):
    """Logic-driven inputs from sources through a source impedance; en stays low without enable_at."""
    levels = {"preset": 0, "p0": 0, "p1": 0, "p2": 0, "p3": 0, "ext": 0}
    levels.update({f"band{k}": v for k, v in enumerate(bits(band, 4))})
    trim1, trim2 = pump_trims(band, TABLE_TRIMS)
    levels.update({f"trim1_{k}": v for k, v in enumerate(bits(trim1, 4))})
    levels.update({f"trim2_{k}": v for k, v in enumerate(bits(trim2, 4))})
    lines = []
    for net, level in levels.items():
        lines.append(f"Vsrc_{net} src_{net} 0 {corner.vdd if level else 0.0}")
        lines.append(f"Rsrc_{net} src_{net} {net} {SOURCE_OHMS}")
    if enable_at is None:
        lines.append("Vsrc_en src_en 0 0")
    else:
        lines.append(f"Vsrc_en src_en 0 PWL(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {corner.vdd})")
    lines.append(f"Rsrc_en src_en en {SOURCE_OHMS}")
    return "\n".join(lines)


def reference_pulses(corner, first_edge, cycles, node="ref_pad"):
    """250 MHz reference edges from first_edge onwards."""
    high = T_REF / 2 - EDGE
    return (f"Vref {node} 0 PULSE(0 {corner.vdd} {first_edge:.6e} {EDGE} {EDGE} "
            f"{high:.6e} {T_REF:.6e} {cycles + 2})")


def reference_source(corner, first_edge, cycles):
    """250 MHz reference pad edge through a source impedance."""
    return (reference_pulses(corner, first_edge, cycles) + "\n"
            f"Rref ref_pad ref_in {SOURCE_OHMS}\n"
            "Cw_ref_in ref_in 0 {1f*wire_scale}")


def cycle_reporter(label, first_ref, cycles, every=None):
    """A progress report for spice.run that logs every few reference cycles of a transient."""
    every = every or max(1, min(REPORT_CYCLES, cycles // 4))
    marks = iter(range(every, cycles, every))
    state = {"next": next(marks, None)}

    def report(time_s):
        while state["next"] is not None and time_s >= first_ref + state["next"] * T_REF:
            log(f"{label}: cycle {state['next']} of {cycles}")
            state["next"] = next(marks, None)

    return report


# Block fits at this corner

def fit_blocks(corner):
    """The model's block fits; its ring and cell branch also set the settling run's oscillator."""
    fit = fitting.measure_blocks(corner)
    ring_fit = fit.ring
    table = np.interp(np.arange(CELLS + 1), ring_fit.codes, ring_fit.freq)

    # Keep the branch share falling with b, so that a level maps back to one b
    shape_b = np.array(fit.cells.share_b, dtype=float)
    shape_on = np.minimum.accumulate(np.clip(np.array(fit.cells.share, dtype=float), 0.0, 1.0))
    kprop = ring_fit.kprop()
    log(f"band {ring_fit.band}: {table[0] / 1e9:.4f} to {table[-1] / 1e9:.4f} GHz, "
        f"Kprop {kprop / 1e9:.3f} GHz/V")
    return fit, ring_fit.band, table, shape_b, shape_on, kprop


def model_error(corner, fit, settled):
    """Model against settling run over the first cycles, from the settling run's start.

    The model starts from the settling run's first measured offset, since the buffers add
    about 10 ps to the lead that the deck sets.
    """
    transistor = settled["offsets"][:COMPARE_CYCLES]
    if transistor.size < COMPARE_CYCLES:
        raise spice.SimulationError(f"the settling run paired only {transistor.size} edges")
    sequence = model.phase_errors(fit, settled["b_start"], corner.vdd / 2, float(transistor[0]),
                                  COMPARE_CYCLES, *pump_trims(fit.ring.band, TABLE_TRIMS), band=fit.ring.band)
    log("model against settling run, ps: " + ", ".join(
        f"{t * 1e12:.1f}/{m * 1e12:.1f}" for t, m in zip(transistor[::8], sequence[::8])))
    return measure.model_error_pct(transistor, sequence)


# Settling run: transistor PFD, pumps, array and bias core with the fitted ring and divider

def transistor_window(b_start, vdd, full=False, margin=0.0):
    """Cells on transistors in both runs: the active cell and HELD_MARGIN cells each side, with one
    more above, since the settling run moves the array up by half a cell; every cell when full.

    A cell within margin of a rail counts as at that rail, so that a simulated state, whose
    resting cells sit a few millivolts off their rails, still finds its active cell.
    """
    if full:
        return 1, CELLS
    between = np.flatnonzero((b_start > margin) & (b_start < vdd - margin))
    active = int(between[0]) + 1 if between.size else int(np.count_nonzero(b_start <= margin)) + 1
    return max(1, active - HELD_MARGIN), min(CELLS, active + HELD_MARGIN + 1)


def windowed_array(corner, first, last, name="storage_array_settle"):
    """The storage array with the cells outside first..last held at their rails.

    A held cell keeps its gate loads on the shared lines and its static a output. Over 12
    settling cycles at tt the fb offsets moved by at most 0.75 ps against the full array.
    """
    array_text = (spice.CIRCUITS / "storage_array.sp").read_text()
    cell_text = behavioural.subckt_text(Path(corner.netlist).read_text(), "storage_cell")
    return behavioural.held_array(array_text, cell_text, first, last, name=name)


def pump_bias(corner):
    """The bias without its rail feeders, which the fitted oscillator of the settling run replaces."""
    return behavioural.pump_bias(behavioural.subckt_text(Path(corner.netlist).read_text(), "bias"))


BIAS_POINTS = {}
BIAS_POINTS_LOCK = threading.Lock()


def bias_start(corner, band, prefix):
    """Starting voltages of the bias's nodes under the instance path prefix, from the bias solved alone.

    The runs start with uic, and the core's filtered line mf would take the filter's 64 us to
    charge from ground. The settling and transistor runs build
    their decks side by side, so the bias is solved once a band under a lock.
    """
    with BIAS_POINTS_LOCK:
        if band not in BIAS_POINTS:
            BIAS_POINTS[band] = fitting.bias_point(corner, band, fitting.RAIL_GUESS,
                                                   Path(corner.workdir) / f"bias_point_band{band:02d}")
    return [(prefix + node, value) for node, value in BIAS_POINTS[band].items()]


def supply_start(corner, prefix):
    """Starting voltages of the rail and the supply for a deck whose ring is on transistors.

    From ground, the replica amplifiers' input pair sat cut off and held the band sources off,
    and uic would start the supply at ground and kick vband and vcell, whose capacitors return
    to VDD, 0.7 V above it. The settling deck holds its rail with a source and takes neither:
    with them its transient stopped at ff on a timestep too small 2.1 ns in.
    """
    return [(prefix + "iband", fitting.RAIL_GUESS), ("vdd", corner.vdd)]


def settling_deck(corner, band, table, shape_b, shape_on, kprop, b_start, full=False):
    twin = behavioural.oscillator_divider(table / 1e9, shape_b, shape_on, kprop / 1e9, corner.vdd / 2)
    first, last = transistor_window(b_start, corner.vdd, full)
    trim1 = " ".join(f"trim1_{k}" for k in range(4))
    trim2 = " ".join(f"trim2_{k}" for k in range(4))
    tstop = (SETTLE_CYCLES + 1) * T_REF
    first_ref = T_REF
    start_hz = fitted_frequency(table, b_start, shape_b, shape_on)
    # Hold the PFD until half a period before the first reference edge, which fb follows by the lead
    phase0 = -((first_ref + LEAD) * start_hz / RATIO) % 1.0
    ics = [("prop", corner.vdd / 2), ("phase", phase0)]
    ics += [(f"b{k}", b_start[k - 1]) for k in range(1, CELLS + 1)]
    ics += [(node, value) for node, value in bias_start(corner, band, "") if node in spice.HINT_CORE]
    body = f"""{twin}
{windowed_array(corner, first, last)}
{pump_bias(corner)}
Vdd vdd 0 {corner.vdd}
{logic_sources(corner, band, first_ref - T_REF / 2)}
{reference_source(corner, first_ref, SETTLE_CYCLES)}

xrefbuf ref_in ref vdd 0 refbuf
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp1 up upb dn dnb {trim1} icp1 prop vdd 0 cp1
xcp2 up upb dn dnb {trim2} icp2 upc dncb vbp2 vbn2 vdd 0 cp2
xarray {b_nets()} {a_nets()} upc dncb vbp2 vbn2 preset vdd 0 storage_array_settle
xbias band0 band1 band2 band3 0 iband vcell icp1 icp2 vdd 0 bias_pumps
Vrail_hold iband 0 {fitting.RAIL_GUESS}
xfit {b_nets()} prop fb_fit phase fvco vdd 0 ring_divider_fit
xfbbuf fb_fit fb vdd 0 refbuf

Cw_ref ref 0 {{1f*wire_scale}}
Cw_fb fb 0 {{1f*wire_scale}}
Cw_up up 0 {{1f*wire_scale}}
Cw_upb upb 0 {{1f*wire_scale}}
Cw_dn dn 0 {{1f*wire_scale}}
Cw_dnb dnb 0 {{1f*wire_scale}}
Cw_prop prop 0 {{1f*wire_scale}}
Cw_icp1 icp1 0 {{1f*wire_scale}}
Cw_icp2 icp2 0 {{1f*wire_scale}}
.ic {" ".join(f"v({net})={value:.6f}" for net, value in ics)}
.options method=trap chgtol=1e-18 klu
""" + spice.control(
        f"tran 1p {tstop:.6e} 0 {SETTLE_MAX_STEP:.3e} uic",
        "wrdata settle.txt v(ref) v(fb) v(prop) v(phase)",
        "let last = length(time) - 1",
        *[f"let b{k}_end = v(b{k})[last]" for k in range(1, CELLS + 1)],
        "print " + " ".join(f"b{k}_end" for k in range(1, CELLS + 1)),
        "rusage time accept")
    return spice.deck(corner, "* loop settling run", body), tstop, (first, last)


def fitted_frequency(table, levels, shape_b, shape_on):
    cells_on = sum(np.interp(level, shape_b, shape_on) for level in levels)
    return float(np.interp(cells_on, np.arange(CELLS + 1), table))


def cells_on(levels, shape_b, shape_on):
    return float(sum(np.interp(level, shape_b, shape_on) for level in levels))


def integer_crossings(time_axis, cycles):
    """Times at which a rising cycle count passes each whole number."""
    if np.any(np.diff(cycles) < 0):
        raise ValueError("the oscillator phase runs backwards")
    targets = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(targets, cycles, time_axis)


def settle(corner, band, table, shape_b, shape_on, kprop, full=False):
    b_start, code_start = behavioural.settled_state(table / 1e9, TARGET_HZ / 1e9, shape_b, shape_on,
                                                    corner.vdd, START_OFFSET_CELLS)
    log(f"settling run from {code_start:.2f} cells on, {-START_OFFSET_CELLS:g} cell below the settled code")
    text, tstop, window = settling_deck(corner, band, table, shape_b, shape_on, kprop, b_start, full)
    log(f"settling run: cells {window[0]} to {window[1]} on transistors, the others held at their rails")
    workdir = Path(corner.workdir) / "settle"
    began = time.time()
    log_text = spice.run(text, "settle", workdir, expect=["settle.txt"],
                         report=cycle_reporter("settling run", T_REF, SETTLE_CYCLES))
    log_pass_time("settling run", log_text, began)
    settled = settled_figures(corner, workdir, log_text, tstop, shape_b, shape_on, code_start)
    settled["b_start"] = b_start
    check_window(settled["b_end"], window, corner.vdd)
    return settled


def check_window(b_end, window, vdd):
    """The cells at the window's edges must end at their rails, or the held cells would have moved."""
    first, last = window
    moved = []
    if first > 1 and b_end[first - 1] > WINDOW_RAIL_MARGIN:
        moved.append(f"cell {first} ended at {b_end[first - 1]:.3f} V")
    if last < CELLS and b_end[last - 1] < vdd - WINDOW_RAIL_MARGIN:
        moved.append(f"cell {last} ended at {b_end[last - 1]:.3f} V")
    if moved:
        raise spice.SimulationError(
            f"{' and '.join(moved)}, more than {WINDOW_RAIL_MARGIN * 1e3:.0f} mV from its rail, "
            f"so the held cells beside the window would have moved")


def settled_figures(corner, workdir, log_text, tstop, shape_b, shape_on, code_start):
    """Lock, offset, array movement and spur of the settling run."""
    half = corner.vdd / 2
    wave = spice.read_wrdata(workdir / "settle.txt", ["ref", "fb", "prop", "phase"])
    spice.check_end(wave, tstop, SETTLE_MAX_STEP)
    ends = spice.printed(log_text, [f"b{k}_end" for k in range(1, CELLS + 1)])
    b_end = np.array([ends[f"b{k}_end"] for k in range(1, CELLS + 1)])

    # Drop fb edges from before the PFD was released
    ref_edges = measure.crossings(wave["time"], wave["ref"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["fb"], half, "rise")
    fb_edges = fb_edges[fb_edges > ref_edges[0] - T_REF / 2]
    out_edges = integer_crossings(wave["time"], wave["phase"] * RATIO)
    flag, details = measure.locked(ref_edges, fb_edges, out_edges)
    offsets = measure.offsets(ref_edges, fb_edges)

    # Rebuild the fitted ring's output from its phase on a uniform grid for the spur
    t_stop = wave["time"][-1]
    t_start = t_stop - (SPUR_PERIODS + 1) * T_REF
    grid = np.linspace(t_start, t_stop, (SPUR_PERIODS + 1) * RATIO * 64 + 1)
    cycles = np.interp(grid, wave["time"], wave["phase"] * RATIO)
    spur = measure.spur_dbc(grid, np.sin(2 * np.pi * cycles), F_REF, RATIO * F_REF, SPUR_PERIODS)

    return {
        "locked": int(flag),
        "offset_mean_ps": float(np.mean(offsets[-16:])) * 1e12,
        "offset_first_ps": float(offsets[0]) * 1e12,
        "array_cells_moved": cells_on(b_end, shape_b, shape_on) - code_start,
        "ref_spur_dbc": spur["spur_dbc"],
        "details": details,
        "b_end": b_end,
        "prop_end": float(wave["prop"][-1]),
        "offsets": offsets,
    }


# Transistor runs: every block on transistors (the array's far cells held)

def log_pass_time(label, log_text, began):
    """Log the wall time of one ngspice pass and the analysis time that its log gives."""
    found = ANALYSIS_TIME.findall(log_text)
    analysis = f"{float(found[-1]):.0f} s of analysis" if found else "no analysis time in its log"
    log(f"{label}: {time.time() - began:.0f} s wall, {analysis}")


def transistor_deck(corner, band, b_state, prop, tstop, ref_first=None, enable_at=None, full=False,
                    window=None):
    """The whole transistor loop; with no reference edge given, en stays low and ref_in rests after the probe."""
    trim1 = " ".join(f"trim1_{k}" for k in range(4))
    trim2 = " ".join(f"trim2_{k}" for k in range(4))
    # Send one probe pulse through the reference path while en is low, to time refbuf
    probe = (f"Vprobe ref_pad ref_train PULSE(0 {corner.vdd} {PROBE_AT:.6e} {EDGE} {EDGE} "
             f"{PROBE_WIDTH:.6e})")
    if ref_first is None:
        train = "Vref ref_train 0 0"
    else:
        cycles = int(np.ceil((tstop - ref_first) / T_REF)) + 1
        train = reference_pulses(corner, ref_first, cycles, node="ref_train")
    reference = (f"{probe}\n{train}\nRref ref_pad ref_in {SOURCE_OHMS}\n"
                 "Cw_ref_in ref_in 0 {1f*wire_scale}")
    ics = [("xdut.prop", prop)] + [(f"xdut.b{k}", b_state[k - 1]) for k in range(1, CELLS + 1)]
    ics += bias_start(corner, band, "xdut.") + supply_start(corner, "xdut.")
    first, last = window or transistor_window(b_state, corner.vdd, full)
    body = f"""{windowed_array(corner, first, last, name="storage_array")}
Vdd vdd 0 {corner.vdd}
{logic_sources(corner, band, enable_at)}
{reference}
{mf_hold(dict(ics)["xdut.xbias.mf"])}

xdut ref_in en preset band0 band1 band2 band3 {trim1} {trim2} p0 p1 p2 p3 ext clk_out fb
+ {a_nets()} vdd 0 sdpll
Cphy clk_out 0 20f
.ic {" ".join(f"v({net})={value:.6f}" for net, value in ics)} v(xdut.xring.n1)=0
.options method=trap chgtol=1e-18 klu
""" + spice.control(
        f"tran 1p {tstop:.6e} 0 {CHECK_MAX_STEP:.3e} uic",
        "wrdata check.txt v(xdut.ref) v(fb) v(xdut.out) i(vdd) v(xdut.prop)",
        "rusage time accept")
    return spice.deck(corner, "* loop transistor run", body, parents=["divider", "sdpll"])


def mf_hold(level):
    """A switch that holds the bias's filtered line mf at level until MF_HOLD, then opens.

    With uic, the nodes whose capacitance is the devices' own (the replica drains, the core's m)
    leave their .ic values in the first nanosecond, and their swing kicked mf through the gate
    capacitance of its mirror sinks by about 2 mV at tt_0v70_25c. Cfilt then kept the kick for
    the filter's 64 us, and the transistor ring ran 7840 ppm faster than the fitted ring. Held to
    its operating point until the start-up has passed, mf stays there, as PRESET's bypass leaves
    it in the product, and the ring runs 415 ppm off (note "Transistor segments start with mf
    kicked by about 1 mV"). Open, the switch leaks 1 aA a mV.
    """
    return (f"Vmf_hold mf_hold 0 {level:.6f}\n"
            "Smf_hold xdut.xbias.mf mf_hold mf_hold_on 0 mf_hold_switch\n"
            f"Vmf_hold_on mf_hold_on 0 PWL(0 1 {MF_HOLD:.6e} 1 {MF_HOLD + EDGE:.6e} 0)\n"
            ".model mf_hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15")


def run_transistors(corner, stem, text, tstop):
    names = ["ref", "fb", "out", "idd", "prop"]
    workdir = Path(corner.workdir) / stem
    began = time.time()
    log_text = spice.run(text, stem, workdir, expect=["check.txt"],
                         report=cycle_reporter(f"transistor run, {stem}", 0.0, int(round(tstop / T_REF))))
    log_pass_time(f"transistor run, {stem}", log_text, began)
    wave = spice.read_wrdata(workdir / "check.txt", names)
    spice.check_end(wave, tstop, CHECK_MAX_STEP)
    return wave


def enable_low_pass(corner, band, b_state, prop, full=False, stem="enable_low", window=None, check=True):
    """fb edges of the transistor deck with en held low and no reference edge.

    With check set, the last two fb periods must lie within PERIOD_TOLERANCE of the reference period.
    """
    log(f"{stem}: transistor deck with en low for {PASS_TIME * 1e9:.0f} ns")
    text = transistor_deck(corner, band, b_state, prop, PASS_TIME, full=full, window=window)
    wave = run_transistors(corner, stem, text, PASS_TIME)
    half = corner.vdd / 2

    # Time the reference path from the probe's pad edge to the PFD input
    probe = measure.crossings(wave["time"], wave["ref"], half, "rise")
    if probe.size != 1:
        raise spice.SimulationError(f"ref rose {probe.size} times for one probe pulse")
    delay = float(probe[0]) - PROBE_AT
    log(f"{stem}: reference path {delay * 1e12:.1f} ps from the pad edge's start")

    fb = measure.crossings(wave["time"], wave["fb"], half, "rise")
    fb = fb[fb > START_UP]
    if fb.size < 3:
        raise spice.SimulationError(f"fb rose {fb.size} times after start-up with en low")
    periods = np.diff(fb)
    log(f"{stem}: fb periods {', '.join(f'{period * 1e9:.4f}' for period in periods)} ns")

    # Lead the second-to-last edge, so that the pass also holds the period that follows it
    if check and not periods_within(fb):
        raise spice.SimulationError(
            f"fb periods {', '.join(f'{period * 1e9:.4f}' for period in periods[-2:])} ns with en low: "
            f"one is more than {PERIOD_TOLERANCE * 1e12:.0f} ps from {T_REF * 1e9:.0f} ns")
    return fb, delay


def periods_within(fb):
    """Whether the last two fb periods of an en-low pass lie within PERIOD_TOLERANCE of the reference period."""
    periods = np.diff(np.asarray(fb, dtype=float))[-2:]
    return periods.size == 2 and bool(np.all(np.abs(periods - T_REF) <= PERIOD_TOLERANCE))


def locked_state(corner, table, shape_b, shape_on):
    """b voltages that put the fitted ring at 4.0 GHz, the state that the settling run heads for."""
    b_lock, code = behavioural.settled_state(table / 1e9, TARGET_HZ / 1e9, shape_b, shape_on, corner.vdd)
    log(f"lead segment from {code:.2f} cells on, the fitted ring's code for 4.0 GHz")
    return b_lock


def fitted_ratio(fb_low, levels, table, shape_b, shape_on):
    """The fitted ring's frequency over the transistor ring's from the same storage voltages.

    The transistor ring's frequency comes from the last two fb periods of an en-low pass.
    """
    periods = np.diff(fb_low)[-2:]
    if periods.size < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise spice.SimulationError(f"fb periods {periods!r} of the en-low pass cannot set a correction")
    factor = float(np.mean(periods)) / T_REF
    return fitted_frequency(table, levels, shape_b, shape_on) * factor / TARGET_HZ


def corrected_state(fb_low, levels, table, shape_b, shape_on, vdd, ratio=None):
    """Storage voltages that put the transistor ring at 4.0 GHz, their code and the ring ratio.

    The transistor ring runs a little off the fitted one from the same storage voltages, so the
    fitted ring is asked for 4.0 GHz times their ratio, measured by an en-low pass from levels
    unless given. Cells below the active one are on and the rest off, as settled_state sets them.
    """
    if ratio is None:
        ratio = fitted_ratio(fb_low, levels, table, shape_b, shape_on)
    if not (np.isfinite(ratio) and 0.5 < ratio < 2.0):
        raise spice.SimulationError(f"ring ratio {ratio!r} cannot set a correction")
    corrected, code = behavioural.settled_state(table / 1e9, TARGET_HZ * ratio / 1e9, shape_b, shape_on, vdd)
    return corrected, code, ratio


def corrected_pass(corner, band, levels, prop, table, shape_b, shape_on, full=False, stem="enable_low",
                   window_of=None, ratio=None, on_ratio=None):
    """The storage voltages corrected by the ring ratio, and the checked en-low pass from them.

    Without a ratio given, an en-low pass from levels measures it first, and on_ratio gets it.
    Where that pass's last two fb periods already lie within PERIOD_TOLERANCE of the reference
    period, it stands as the pass, with levels uncorrected; otherwise the corrected pass is named
    STEM_corrected.
    """
    if ratio is None:
        window = window_of(levels) if window_of else None
        first, delay = enable_low_pass(corner, band, levels, prop, full, stem=stem, window=window, check=False)
        ratio = fitted_ratio(first, levels, table, shape_b, shape_on)
        if on_ratio:
            on_ratio(ratio)
        if periods_within(first):
            log(f"{stem}: the transistor ring runs {(1 / ratio - 1) * 1e6:+.0f} ppm off the fitted one "
                f"(measured), and the pass's last two fb periods lie within {PERIOD_TOLERANCE * 1e12:.0f} ps "
                f"of {T_REF * 1e9:.0f} ns, so it stands uncorrected")
            return levels, first, delay
        stem = f"{stem}_corrected"
        source = "measured"
    else:
        source = "taken from the lead segment's first en-low pass"
    corrected, code, ratio = corrected_state(None, levels, table, shape_b, shape_on, corner.vdd, ratio)
    log(f"{stem}: the transistor ring runs {(1 / ratio - 1) * 1e6:+.0f} ppm off the fitted one ({source}), "
        f"so the fitted ring is set to {TARGET_HZ * ratio / 1e9:.5f} GHz ({code:.2f} cells on)")
    window = window_of(corrected) if window_of else None
    fb_low, delay = enable_low_pass(corner, band, corrected, prop, full, stem=stem, window=window)
    return corrected, fb_low, delay


def transistor_run(corner, band, table, shape_b, shape_on, prop, full=False, on_ratio=None):
    """The lead segment: ten reference cycles on transistors, started in lock with the reference leading."""
    b_state, fb_low, delay = corrected_pass(corner, band, locked_state(corner, table, shape_b, shape_on), prop,
                                            table, shape_b, shape_on, full, on_ratio=on_ratio)
    led = fb_low[-2]

    # Place the reference so that it reaches the PFD the lead before the led fb edge
    ref_first = led - LEAD - delay
    enable_at = ref_first - T_REF / 2
    tstop = ref_first + (CHECK_CYCLES + 0.5) * T_REF
    log(f"lead segment: reference from {ref_first * 1e9:.4f} ns, en from {enable_at * 1e9:.4f} ns")
    wave = run_transistors(corner, "check",
                           transistor_deck(corner, band, b_state, prop, tstop, ref_first, enable_at, full),
                           tstop)
    return check_figures(wave, fb_low, enable_at, corner.vdd)


def released_edges(wave, fb_low, enable_at, vdd):
    """Reference edges after en rose, fb and ring edges, once the fb edges before en rose match the en-low pass."""
    half = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["fb"], half, "rise")
    out_edges = measure.crossings(wave["time"], wave["out"], half, "rise")

    # Check that both runs match up to the release of the PFD
    before = fb_edges[(fb_edges > START_UP) & (fb_edges < enable_at)]
    common = fb_low[fb_low < enable_at]
    if before.size != common.size or before.size == 0:
        raise spice.SimulationError(f"{before.size} fb edges before en rose, {common.size} with en low")
    skew = float(np.max(np.abs(before - common)))
    if skew > STEP_SKEW:
        raise spice.SimulationError(f"fb edges before en rose differ by {skew * 1e12:.2f} ps "
                                    f"from the pass with en low")

    ref_edges = ref_edges[ref_edges > enable_at]
    if ref_edges.size == 0:
        raise spice.SimulationError("no reference edge after en rose")
    return ref_edges, fb_edges, out_edges, skew


def check_figures(wave, fb_low, enable_at, vdd):
    """Count, sign, spur and power of the lead segment against its en-low pass."""
    period_low = fb_low[-1] - fb_low[-2]
    ref_edges, fb_edges, out_edges, skew = released_edges(wave, fb_low, enable_at, vdd)

    # Measure the lead at the first reference edge
    first_fb = fb_edges[fb_edges > ref_edges[0]]
    if first_fb.size < 2:
        raise spice.SimulationError(f"{first_fb.size} fb edges after the first reference edge")
    lead = float(first_fb[0] - ref_edges[0])
    if abs(lead - LEAD) > LEAD_TOLERANCE:
        raise spice.SimulationError(f"lead {lead * 1e12:.1f} ps at the first reference edge, "
                                    f"{LEAD * 1e12:.0f} ps wanted")

    # Compare the first fb period after the lead with the same period with en low
    period_run = float(first_fb[1] - first_fb[0])
    shortening = period_low - period_run

    # Count ring edges between fb edges after that period
    settled_fb = first_fb[1:]
    counts = measure.div_counts(out_edges, settled_fb)
    worst = int(counts[np.argmax(np.abs(counts - RATIO))])

    # Take the spur and the power over the last reference periods
    t_stop = ref_edges[-1]
    t_start = t_stop - SPUR_PERIODS_CHECK * T_REF
    spur = measure.edge_spur(out_edges, F_REF, t_start, t_stop)
    power = measure.power_mw(wave["time"], wave["idd"], vdd, t_start, t_stop)
    offsets = measure.offsets(ref_edges, fb_edges[(fb_edges > t_start - T_REF / 2) & (fb_edges < t_stop + T_REF / 2)])
    log("lead segment: offsets over the spur window, ps: "
        + ", ".join(f"{offset * 1e12:.1f}" for offset in offsets[-(SPUR_PERIODS_CHECK + 1):]))
    return {
        "div_count": worst,
        "div_counts": counts,
        "lead_ps": lead * 1e12,
        "skew_ps": skew * 1e12,
        "fb_period_shortening_ps": shortening * 1e12,
        "ref_spur_dbc": spur["spur_dbc"],
        "power_mw": power,
    }


# Locked segment: the whole transistor deck from the settling run's end, for the spur and power

def segment_start(settled, vdd):
    """b voltages, prop and fb-to-ref offset at the settling run's end, each checked."""
    b_end = np.asarray(settled["b_end"], dtype=float)
    if b_end.shape != (CELLS,) or not np.all(np.isfinite(b_end)):
        raise ValueError(f"the settling run's end holds {b_end.size} b voltages, {CELLS} finite ones needed")
    outside = np.flatnonzero((b_end < -WINDOW_RAIL_MARGIN) | (b_end > vdd + WINDOW_RAIL_MARGIN))
    if outside.size:
        raise ValueError(f"b{outside[0] + 1} ends at {b_end[outside[0]]:.3f} V, outside the rails")
    prop = float(settled["prop_end"])
    if not 0.0 < prop < vdd:
        raise ValueError(f"prop ends at {prop} V, outside the rails")
    offsets = np.asarray(settled["offsets"], dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.isfinite(offsets[-1]):
        raise ValueError("the settling run gives no final fb-to-ref offset")
    offset = float(offsets[-1])
    if abs(offset) >= T_REF / 2:
        raise ValueError(f"final offset {offset * 1e12:.1f} ps is beyond half a reference period")
    return {"b": b_end, "prop": prop, "offset": offset}


def segment_window(start, vdd, full=False):
    return transistor_window(start["b"], vdd, full, margin=WINDOW_RAIL_MARGIN)


def locked_segment_deck(corner, band, start, led, delay, full=False):
    """The whole transistor deck from the settling run's end state, with the reference placed so that
    the led fb edge follows it at the PFD by the settling run's final offset.

    Returns the deck, the reference's first pad edge, en's rise and the stop time.
    """
    ref_first = led - start["offset"] - delay
    enable_at = ref_first - T_REF / 2
    tstop = ref_first + (SPUR_PERIODS_CHECK + 0.5) * T_REF
    text = transistor_deck(corner, band, start["b"], start["prop"], tstop, ref_first, enable_at, full,
                           window=segment_window(start, corner.vdd, full))
    return text, ref_first, enable_at, tstop


def locked_segment(corner, band, settled, table, shape_b, shape_on, full=False, ratio=None):
    """Eight reference periods of the whole transistor deck from the settling run's end state.

    ratio, where given, is the ring ratio of the lead segment's first en-low pass, which saves a
    pass here to measure it: both start near the same code and prop.
    """
    start = segment_start(settled, corner.vdd)
    window = segment_window(start, corner.vdd, full)
    log(f"locked segment from the settling run's end: prop {start['prop']:.4f} V, offset "
        f"{start['offset'] * 1e12:.1f} ps, cells {window[0]} to {window[1]} on transistors")

    def window_of(levels):
        return segment_window(dict(start, b=levels), corner.vdd, full)

    start["b"], fb_low, delay = corrected_pass(corner, band, start["b"], start["prop"], table, shape_b, shape_on,
                                               full, stem="locked_enable_low", window_of=window_of, ratio=ratio)
    text, ref_first, enable_at, tstop = locked_segment_deck(corner, band, start, fb_low[-2], delay, full)
    log(f"locked segment: reference from {ref_first * 1e9:.4f} ns, en from {enable_at * 1e9:.4f} ns")
    wave = run_transistors(corner, "locked", text, tstop)
    return locked_figures(wave, fb_low, enable_at, corner.vdd, start["offset"])


def locked_figures(wave, fb_low, enable_at, vdd, offset):
    """Offsets, spur and power of the locked segment over its first eight reference periods."""
    ref_edges, fb_edges, out_edges, skew = released_edges(wave, fb_low, enable_at, vdd)
    if ref_edges.size < SPUR_PERIODS_CHECK + 1:
        raise spice.SimulationError(f"{ref_edges.size} reference edges after en rose, "
                                    f"{SPUR_PERIODS_CHECK + 1} needed")
    ref_edges = ref_edges[:SPUR_PERIODS_CHECK + 1]

    # Check that fb starts at the settling run's offset
    drift = measure.offset_drift(ref_edges, fb_edges)
    if abs(drift["start"] - offset) > LEAD_TOLERANCE:
        raise spice.SimulationError(
            f"offset {drift['start'] * 1e12:.1f} ps at the first reference edge, "
            f"{offset * 1e12:.1f} ps wanted from the settling run's end")
    log("locked segment: offsets, ps: " + ", ".join(f"{value * 1e12:.1f}" for value in drift["offsets"]))

    # Take the spur and the power from the first reference edge on
    t_start = float(ref_edges[0])
    t_stop = t_start + SPUR_PERIODS_CHECK * T_REF
    spur = measure.edge_spur(out_edges, F_REF, t_start, t_stop)
    power = measure.power_mw(wave["time"], wave["idd"], vdd, t_start, t_stop)
    return {
        "skew_ps": skew * 1e12,
        "offset_start_ps": drift["start"] * 1e12,
        "offset_end_ps": drift["end"] * 1e12,
        "offset_drift_ps": drift["drift"] * 1e12,
        "ref_spur_dbc": spur["spur_dbc"],
        "power_mw": power,
    }


def main():
    corner = spice.corner_from_environment("loop")
    began = child_cpu_seconds()
    wall = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")

    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--full-array", action="store_true",
                        help="every cell of the array on transistors, not only the window")
    parser.add_argument("--table-trims", action="store_true",
                        help="both pumps at the trim table's codes of LOCKED, not at the nominal codes")
    options = parser.parse_known_args()[0]
    full = options.full_array
    global TABLE_TRIMS
    TABLE_TRIMS = options.table_trims
    log("every array cell on transistors" if full else
        f"array cells within {HELD_MARGIN} of the active one on transistors, the others held")

    fit, band, table, shape_b, shape_on, kprop = fit_blocks(corner)
    log(f"pump trims {pump_trims(band, TABLE_TRIMS)}: "
        + ("the trim table's codes of LOCKED" if TABLE_TRIMS else "nominal, as while the loop acquires"))

    # Run the settling run and the lead segment side by side, since neither needs the other
    ratio = Future()
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settle, corner, band, table, shape_b, shape_on, kprop, full)
        check_job = pool.submit(transistor_run, corner, band, table, shape_b, shape_on, corner.vdd / 2, full,
                                ratio.set_result)
        settled = settle_job.result()

        # Start the locked segment on the worker that the settling run frees, with the lead's ring ratio
        wait([ratio, check_job], return_when=FIRST_COMPLETED)
        if not ratio.done():
            check_job.result()
        locked_job = pool.submit(locked_segment, corner, band, settled, table, shape_b, shape_on, full,
                                 ratio.result())
        check = check_job.result()
        segment = locked_job.result()
    model_error_pct = model_error(corner, fit, settled)
    log(f"settling run: locked {settled['locked']}, offset {settled['offset_mean_ps']:.1f} ps, "
        f"array moved {settled['array_cells_moved']:+.2f} cells, {settled['details']}")
    log(f"lead segment: counts {check['div_counts'].tolist()}, lead {check['lead_ps']:.1f} ps, "
        f"fb edges within {check['skew_ps']:.2f} ps of the en-low pass before en rose")
    log(f"locked segment: offset {segment['offset_start_ps']:.1f} ps at its first reference edge and "
        f"{segment['offset_end_ps']:.1f} ps at its last, fb edges within {segment['skew_ps']:.2f} ps "
        f"of the en-low pass before en rose")

    held = "" if full else f" (array cells more than {HELD_MARGIN} from the active one held at their rails)"
    log("figures from the settling run (behavioural ring and divider fitted to ring and branch runs "
        f"at this corner, which stand in for the ring and its rail's feeders in the bias; PFD, pumps, array, "
        f"the bias's core and pump references, and buffers on transistors{held}): locked, "
        "offset_mean_ps, array_cells_moved, settle_ref_spur_dbc")
    log(f"model_error_pct compares the model fitted at this corner with the settling run's first "
        f"{COMPARE_CYCLES} phase errors, from the same start and the same ring and branch fits "
        f"(the settling run takes Kprop at prop's rest, the model its table over prop)")
    log(f"figures from the lead segment (every block on transistors{held}, ten reference cycles "
        "started from the fitted ring's code for 4.0 GHz with the reference leading): div_count, "
        "fb_period_shortening_ps, lead_ref_spur_dbc, lead_power_mw")
    log(f"figures from the locked segment (every block on transistors{held}, {SPUR_PERIODS_CHECK} reference "
        "periods started from the settling run's b voltages, prop and final offset): ref_spur_dbc, "
        "power_mw, locked_offset_start_ps, locked_offset_end_ps, locked_offset_drift_ps")
    print(f"band = {band}")
    print(f"kprop_ghz_per_v = {kprop / 1e9:.4f}")
    print(f"locked = {settled['locked']}")
    print(f"offset_mean_ps = {settled['offset_mean_ps']:.2f}")
    print(f"array_cells_moved = {settled['array_cells_moved']:.3f}")
    print(f"settle_ref_spur_dbc = {settled['ref_spur_dbc']:.2f}")
    print(f"div_count = {check['div_count']}")
    print(f"fb_period_shortening_ps = {check['fb_period_shortening_ps']:.2f}")
    print(f"lead_ref_spur_dbc = {check['ref_spur_dbc']:.2f}")
    print(f"lead_power_mw = {check['power_mw']:.3f}")
    print(f"ref_spur_dbc = {segment['ref_spur_dbc']:.2f}")
    print(f"power_mw = {segment['power_mw']:.3f}")
    print(f"locked_offset_start_ps = {segment['offset_start_ps']:.2f}")
    print(f"locked_offset_end_ps = {segment['offset_end_ps']:.2f}")
    print(f"locked_offset_drift_ps = {segment['offset_drift_ps']:.2f}")
    print(f"model_error_pct = {model_error_pct:.2f}")
    print(f"cpu_s = {child_cpu_seconds() - began:.0f}")
    log(spice.cache_summary())
    log(f"wall {time.time() - wall:.0f} s")


if __name__ == "__main__":
    main()
