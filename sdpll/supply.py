"""Supply steps in lock"""

import copy
import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sdpll import decks, fitting, measure, model, spice
from sdpll.trim_table import TRIM_TABLE

CELLS = 32
BANDS = 16
TARGET_HZ = 4.0e9
STEP = 0.035
SUPPLY_RANGE = (0.665, 0.735)
SIGNS = (1, -1)

# Ring and bias runs. A code settles within 2 ns of being set, and the ring within 8 ns of
# a supply step, after which it still creeps by about 0.5 MHz over 20 ns.
START = 5e-9
SETTLE = 3e-9
SUPPLY_SETTLE = 8e-9
WINDOW = 1.9e-9
FAST_EDGE = 100e-12
MAX_STEP = decks.MAX_STEP

# Bias response
SUPPLY_EDGE = 100e-9
EDGE_AT = 100e-9
RESPONSE_SPAN = 400e-6
RESPONSE_MAX_STEP = 0.5e-6
FAST_DELAY = 100e-9
SETTLED_SHARE = 0.97
SLOW_FLOOR = 5e-4

# Loop runs
PRE_CYCLES = 1000
FOLLOW = 10e-6
SLOPE_SPAN = 2e-6
HOLD = 4e-6
CHUNK_CYCLES = 1000
CREEP_CELLS = 0.002
MAX_CYCLES = 50000
EVENT_CYCLES = 4
LOW_CELL = 3
HIGH_CELL = 30
LOCK_WINDOW = 64


class SupplyError(ValueError):
    """A drift, response or loop record that cannot be read."""


def log(message):
    print(f"supply: {message}", file=sys.stderr, flush=True)


def _finite(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SupplyError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise SupplyError(f"{name} needs at least {least} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise SupplyError(f"{name} holds NaN or infinite values")
    return array


# Worst settled codes

def settled_targets(mid_codes, band):
    """Ring frequencies of band at which 4.0 GHz lies half-way to either neighbour's mid-code.

    The search keeps band while the target lies within half the spacing of the mid-codes,
    so the loop can settle at either half-way point. A band with one neighbour takes that
    spacing for both sides.
    """
    if band not in mid_codes:
        raise SupplyError(f"no mid-code frequency of band {band}")
    values = {key: float(value) for key, value in mid_codes.items()}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise SupplyError("a mid-code frequency is not a positive number")
    bands = sorted(values)
    if any(values[low] >= values[high] for low, high in zip(bands, bands[1:])):
        raise SupplyError("the mid-code frequency must rise with the band")
    centre = values[band]
    spacing = {side: abs(values[band + side] - centre) for side in (-1, 1) if band + side in values}
    if not spacing:
        raise SupplyError(f"band {band} has no neighbour")
    return (centre - spacing.get(-1, spacing.get(1)) / 2,
            centre + spacing.get(1, spacing.get(-1)) / 2)


def neighbour_mid_codes(corner, fit):
    """Mid-code frequencies of the fit's band and its neighbours, measuring any that the search left out."""
    band = fit.ring.band
    mid_code, measured = fitting.mid_code_meter(corner, fit.pump1.rest)
    measured.update(fit.band_mid or {})
    return {other: mid_code(other) for other in (band - 1, band, band + 1) if 0 <= other < BANDS}


# Ring and bias on transistors

@dataclass
class Segment:
    supply: float
    levels: np.ndarray
    settle: float


def drift_bench(corner, ports, band, segments, starts):
    """Bias and ring with prop on cp1's divider; each segment sets the supply and every b.

    Every cell is off until the first segment, as in the model's ring fit. The band inputs and
    the b levels of cells that are off sit at the first segment's supply.
    """
    high = segments[0].supply
    supplies = [segment.supply for segment in segments]
    ring_nets = {f"b{k}": f"b{k}" for k in range(1, CELLS + 1)}
    ring_nets.update(prop="prop", iband="iband", vcell="vcell", out="out", vdd="vdd", vss="0")
    bias_nets = {f"band{k}": f"band{k}" for k in range(4)}
    bias_nets.update(preset="0", iband="iband", vcell="vcell", icp1="icp1", icp2="icp2", vdd="vdd", vss="0")
    lines = [f"Vdd vdd 0 {decks.pwl(supplies, starts, FAST_EDGE)}",
             decks.instance("Xbias", "bias", bias_nets, ports),
             decks.instance("Xring", "ring", ring_nets, ports),
             "Cw_iband iband 0 {1f*wire_scale}",
             "Cw_vcell vcell 0 {1f*wire_scale}",
             "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
             "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
             "Cw_icp1 icp1 0 {1f*wire_scale}",
             "Cw_icp2 icp2 0 {1f*wire_scale}"]

    # Drive the band code through 1 kOhm
    for bit in range(4):
        level = high if (band >> bit) & 1 else 0.0
        lines += [f"Vband{bit} bandsrc{bit} 0 {level}",
                  f"Rband{bit} bandsrc{bit} band{bit} 1k",
                  f"Cw_band{bit} band{bit} 0 {{1f*wire_scale}}"]

    # Set every b in each segment
    for cell in range(1, CELLS + 1):
        levels = [high] + [float(segment.levels[cell - 1]) for segment in segments]
        levels = [high if level >= corner.vdd else level for level in levels]
        lines += [f"Vb{cell} bsrc{cell} 0 {decks.pwl(levels, [0.0] + list(starts))}",
                  f"Rb{cell} bsrc{cell} b{cell} 1k",
                  f"Cw_b{cell} b{cell} 0 {{2f*wire_scale}}"]

    # Hold prop on cp1's divider, so that it follows the supply
    lines += ["R1 vdd prop {8k*rscale}", "R2 prop 0 {8k*rscale}", "Cprop prop 0 {0.5p*cscale}",
              "Cw_prop prop 0 {1f*wire_scale}"]

    # Load out with the divider's first cell and outbuf
    lines += [*decks.OUT_LOADS,
              fitting.ring_nodeset(corner, band, None),
              ".option method=trap"]
    return lines


def segment_starts(segments):
    starts = [START]
    for segment in segments:
        starts.append(starts[-1] + segment.settle + WINDOW)
    return starts


def drift_run(corner, stem, band, segments):
    """One transient over the segments: the ring's frequency and mean rail voltage in each window."""
    ports = decks.netlist_ports(corner)
    starts = segment_starts(segments)
    names = ["v(out)", "v(iband)", "v(vdd)"]
    body = "\n".join(drift_bench(corner, ports, band, segments, starts))
    body += "\n" + spice.control(f"tran 1p {starts[-1]:.6g} 0 {MAX_STEP:.3g}",
                                 "wrdata wave.txt " + " ".join(names))
    workdir = Path(corner.workdir) / "supply_step" / stem
    spice.run(spice.deck(corner, f"* supply drift, {stem}", body), stem, workdir, expect=["wave.txt"])
    wave = spice.read_wrdata(workdir / "wave.txt", names)
    spice.check_end(wave, starts[-1], MAX_STEP)
    results = []
    for index, segment in enumerate(segments):
        begin = starts[index] + segment.settle
        end = begin + WINDOW
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        try:
            hertz = measure.ring_frequency(wave["time"], wave["v(out)"], begin, end, 0.0, segment.supply)
        except ValueError as failure:
            raise spice.SimulationError(f"{stem}, segment {index} ({segment.supply:.3f} V): {failure}") from None
        results.append((hertz, float(np.mean(wave["v(iband)"][inside]))))
    return results


@dataclass
class Drift:
    """The ring's frequency at one settled code, and its fast and settled change for each supply step."""
    base_hz: float
    rail: float
    fast_hz: dict
    settled_hz: dict


def ring_drifts(corner, band, levels, workers=2):
    """Fast and settled drifts at each set of b levels (low, high) for +STEP and -STEP.

    The fast change is read after SUPPLY_SETTLE in one transient that steps the supply, long
    before the filtered core line mf can move. The settled change is read in runs that start
    from their own operating point at the stepped supply, with the same history from START
    as the transient's first window at each code.
    """
    vdd = corner.vdd
    low, high = levels
    fast = [Segment(vdd, low, SETTLE), Segment(vdd, high, SETTLE),
            Segment(vdd - STEP, high, SUPPLY_SETTLE), Segment(vdd + STEP, high, SUPPLY_SETTLE),
            Segment(vdd - STEP, low, SUPPLY_SETTLE), Segment(vdd + STEP, low, SUPPLY_SETTLE)]
    runs = {"fast": fast}
    for sign in SIGNS:
        runs[sign] = [Segment(vdd + sign * STEP, low, SETTLE), Segment(vdd + sign * STEP, high, SETTLE)]

    def one(key):
        stem = "fast" if key == "fast" else f"settled_{'up' if key > 0 else 'down'}"
        return key, drift_run(corner, stem, band, runs[key])

    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        results = dict(pool.map(one, list(runs)))
    stepped = results["fast"]
    drifts = {}
    for index, name in enumerate(("low", "high")):
        base, rail = stepped[index]
        fast_hz = {-1: stepped[4 - 2 * index][0] - base, 1: stepped[5 - 2 * index][0] - base}
        settled_hz = {sign: results[sign][index][0] - base for sign in SIGNS}
        drifts[name] = Drift(base, rail, fast_hz, settled_hz)
    return drifts


# Time response of the bias

def response_bench(corner, ports, band, rail, supply_to):
    """Bias alone with the rail held at its running voltage by Vrail, and one supply edge.

    Vdd's DC value is the stepped supply, so that op gives the settled rail current and
    the transient starts from the supply before the edge.
    """
    vdd = corner.vdd
    nets = {f"band{k}": ("vdd" if (band >> k) & 1 else "0") for k in range(4)}
    nets.update(preset="0", iband="iband", vcell="vcell", icp1="icp1", icp2="icp2", vdd="vdd", vss="0")
    edge = f"PWL(0 {vdd} {EDGE_AT:.6g} {vdd} {EDGE_AT + SUPPLY_EDGE:.6g} {supply_to:.6g})"
    return [f"Vdd vdd 0 dc {supply_to:.6g} {edge}",
            decks.instance("Xbias", "bias", nets, ports),
            f"Vrail iband 0 {rail:.5f}",
            "Cw_vcell vcell 0 {1f*wire_scale}",
            "Nicp1 icp1 icp1 vdd vdd pmos_lvt l=40n nfin=4",
            "Nicp2 icp2 icp2 vdd vdd pmos_lvt l=40n nfin=4",
            "Cw_icp1 icp1 0 {1f*wire_scale}",
            "Cw_icp2 icp2 0 {1f*wire_scale}"]


def rail_transient(corner, stem, band, rail, supply_to):
    """Rail current through a supply edge, and the settled rail current at the stepped supply."""
    ports = decks.netlist_ports(corner)
    tstop = EDGE_AT + SUPPLY_EDGE + RESPONSE_SPAN
    lines = response_bench(corner, ports, band, rail, supply_to) + [fitting.bias_nodeset(corner, band, rail)]
    body = "\n".join(lines) + "\n" + spice.control(
        "op", "let rail_settled = i(Vrail)", "print rail_settled",
        f"tran 1n {tstop:.6g} 0 {RESPONSE_MAX_STEP:.3g}", "wrdata rail.txt i(Vrail)")
    workdir = Path(corner.workdir) / "supply_step" / stem
    text = spice.run(spice.deck(corner, f"* supply response, {stem}", body), stem, workdir, expect=["rail.txt"])
    wave = spice.read_wrdata(workdir / "rail.txt", ["i"])
    spice.check_end(wave, tstop, RESPONSE_MAX_STEP)
    return wave["time"], wave["i"], spice.printed(text, ["rail_settled"])["rail_settled"]


@dataclass
class Response:
    """Share of the slow part of a step that has arrived, against the time from the edge's start."""
    time: np.ndarray
    share: np.ndarray
    tau: float
    fast_share: float


def slow_response(time, current, settled, edge_at=EDGE_AT, edge=SUPPLY_EDGE, delay=FAST_DELAY):
    """The slow part of the rail current's response to a supply edge.

    The fast part is taken as done delay after the edge, and the slow part runs from there to
    the settled current. A slow part under SLOW_FLOOR of the current arrives at once.
    """
    time = _finite("response time", time, least=3)
    current = _finite("rail current", current, least=time.size)
    if current.size != time.size or np.any(np.diff(time) < 0):
        raise SupplyError("the rail current and its time axis do not match")
    settled = float(settled)
    if not math.isfinite(settled):
        raise SupplyError("the settled rail current is not a number")
    fast_at = edge_at + edge + delay
    if time[0] > edge_at or time[-1] <= fast_at:
        raise SupplyError(f"the run spans {time[0]:.3g} to {time[-1]:.3g} s, not the edge at {edge_at:.3g} s")
    before = float(np.interp(edge_at, time, current))
    fast = float(np.interp(fast_at, time, current))
    whole = settled - before
    slow = settled - fast
    if whole == 0:
        raise SupplyError("the supply step does not move the rail current")
    after = (time > fast_at) & np.concatenate((np.diff(time) > 0, [True]))
    since = np.concatenate(([fast_at], time[after])) - edge_at
    if abs(slow) < SLOW_FLOOR * abs(settled):
        return Response(since, np.ones(since.size), 0.0, (fast - before) / whole)
    share = (np.concatenate(([fast], current[after])) - fast) / slow
    if not SETTLED_SHARE <= share[-1] <= 2 - SETTLED_SHARE:
        raise SupplyError(f"the rail current ends at {share[-1] * 100:.1f} % of its slow change, "
                          f"not within {(1 - SETTLED_SHARE) * 100:.0f} % of the operating point")

    # Fit the time constant on the middle of the slow part
    middle = (share > 0.1) & (share < 0.9)
    if np.count_nonzero(middle) < 3:
        raise SupplyError("too few points on the slow part to fit its time constant")
    slope = np.polyfit(since[middle], np.log(1 - share[middle]), 1)[0]
    if slope >= 0:
        raise SupplyError("the slow part does not approach its settled value")
    return Response(since, share, -1 / slope, (fast - before) / whole)


def rail_responses(corner, band, rails, workers=2):
    """Response of the rail current to each supply step, with the rail held at each code's voltage."""
    jobs = [(name, sign) for name in rails for sign in SIGNS]

    def one(job):
        name, sign = job
        stem = f"response_{name}_{'up' if sign > 0 else 'down'}"
        time, current, settled = rail_transient(corner, stem, band, rails[name], corner.vdd + sign * STEP)
        return job, slow_response(time, current, settled)

    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        return dict(pool.map(one, jobs))


# Loop in lock

def step_offset(fast_hz, settled_hz, response, start, follow=FOLLOW, span=SLOPE_SPAN):
    """The ring's frequency offset through a supply step whose edge starts at start.

    The fast part follows the edge. The slow part follows the measured response up to
    follow, and then the straight line at the response's slope there until it reaches the
    settled value. Every later point of a response that settles with falling slope lies
    below that line, so the ring arrives sooner and no faster than it moved at follow.
    Returns the offset and the time at which it reaches the settled value.
    """
    for name, value in (("fast drift", fast_hz), ("settled drift", settled_hz), ("start", start)):
        if not math.isfinite(value):
            raise SupplyError(f"{name} {value!r} is not a number")
    time, share = response.time, response.share
    if time[0] < SUPPLY_EDGE or time[0] > follow - span or time[-1] < follow:
        raise SupplyError(f"the response spans {time[0]:.3g} to {time[-1]:.3g} s, not 0 to {follow:.3g} s")
    slow_hz = settled_hz - fast_hz
    inside = time < follow
    points = [(0.0, 0.0), (SUPPLY_EDGE, fast_hz)]
    points += [(t, fast_hz + slow_hz * g) for t, g in zip(time[inside], share[inside]) if t > SUPPLY_EDGE]
    arrived = float(np.interp(follow, time, share))
    points.append((follow, fast_hz + slow_hz * arrived))
    end = follow
    if arrived < 1 - (1 - SETTLED_SHARE) / 3:
        near = (time >= follow - span) & (time <= follow)
        if np.count_nonzero(near) < 2:
            raise SupplyError(f"too few response points within {span:.3g} s before {follow:.3g} s")
        slope = float(np.polyfit(time[near], share[near], 1)[0])
        if slope <= 0:
            raise SupplyError("the slow part is not rising toward its settled value at the follow time")
        end = follow + (1 - arrived) / slope
        points.append((end, settled_hz))
    else:
        end = follow + SUPPLY_EDGE
        points.append((end, settled_hz))
    times, hertz = zip(*points)
    return model.FrequencyOffset(np.array(times) + start, np.array(hertz)), start + end


def shifted_fit(fit, target_hz):
    """The fit with its band's frequencies moved so that 4.0 GHz falls where target_hz does."""
    shift = TARGET_HZ - target_hz
    ring = dataclasses.replace(fit.ring, freq=fit.ring.freq + shift, prop_freq=fit.ring.prop_freq + shift)
    return dataclasses.replace(fit, ring=ring)


def array_events(a, low=LOW_CELL, high=HIGH_CELL, cycles=EVENT_CYCLES):
    """Array events as the logic takes them: a[low] low or a[high] high for `cycles` samples in a row.

    a holds one thermometer a[1:32] a reference cycle. Each of the two tests counts once
    per run of samples that reaches `cycles`.
    """
    try:
        bits = np.asarray(a)
    except (TypeError, ValueError):
        raise SupplyError("the thermometer is not an array") from None
    if bits.ndim != 2 or bits.shape[1] != CELLS or bits.shape[0] < 1:
        raise SupplyError(f"the thermometer needs one row of {CELLS} bits a cycle, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise SupplyError("the thermometer holds values other than 0 and 1")
    count = 0
    for condition in (bits[:, low - 1] == 0, bits[:, high - 1] == 1):
        held = 0
        for flag in condition:
            held = held + 1 if flag else 0
            count += held == cycles
    return count


def window_counts(ref_edges, fb_edges, window=LOCK_WINDOW):
    """fb edges in each whole window of `window` reference cycles, from the first reference edge."""
    ref = _finite("reference edges", ref_edges, least=window + 1)
    fb = _finite("fb edges", fb_edges, least=1)
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise SupplyError("edge times must rise")
    bounds = ref[::window]
    return np.diff(np.searchsorted(fb, bounds, side="left"))


def lock_check(ref_edges, fb_edges, window=LOCK_WINDOW):
    """Largest miss of a window's count from `window`, and whether every reference edge kept its own fb edge."""
    counts = window_counts(ref_edges, fb_edges, window)
    miss = int(np.max(np.abs(counts - window)))
    try:
        measure.offset_drift(ref_edges, fb_edges)
        slipped = False
    except measure.PairingError:
        slipped = True
    return miss, slipped


@dataclass
class StepRun:
    events: int
    peak_offset: float
    lock_offset: float
    window_miss: int
    slipped: bool
    code_before: float
    code_least: float
    code_most: float
    code_after: float
    cycles: int
    resting: bool


def step_run(fit, trims, state, offset, until):
    """Lock from state through the offset until the given time plus HOLD, and on until the array rests.

    Near either end of a branch's travel the array creeps for tens of microseconds once the
    offset has settled, so the run goes on in chunks of CHUNK_CYCLES until the code moves by
    less than CREEP_CELLS in one, or until MAX_CYCLES, when it ends with resting false.
    """
    loop = model.Loop(fit, *trims, offset=offset)
    cycles = int(math.ceil((until + HOLD - state.ref_time) / fit.t_ref))
    if not 0 < cycles <= MAX_CYCLES:
        raise SupplyError(f"a supply step run of {cycles} reference cycles, against at most {MAX_CYCLES}")
    first_ref = state.ref_time
    code_before = loop.cells_on(state.b)
    records = [loop.run(state, cycles)]

    def rests():
        code = records[-1].cells_on
        return abs(code[-1] - code[-min(CHUNK_CYCLES, code.size)]) < CREEP_CELLS

    resting = rests()
    while not resting and cycles + CHUNK_CYCLES <= MAX_CYCLES:
        cycles += CHUNK_CYCLES
        records.append(loop.run(state, CHUNK_CYCLES))
        resting = rests()
    dt = np.concatenate([record.dt for record in records])
    fb = np.concatenate([record.fb for record in records])
    cells_on = np.concatenate([record.cells_on for record in records])
    ref_edges = first_ref + fit.t_ref * np.arange(cycles)
    miss, slipped = lock_check(ref_edges, fb)
    return StepRun(events=array_events(np.concatenate([record.a for record in records])),
                   peak_offset=float(np.max(np.abs(dt))), lock_offset=float(dt[0]), window_miss=miss,
                   slipped=slipped, code_before=code_before, code_least=float(np.min(cells_on)),
                   code_most=float(np.max(cells_on)), code_after=float(cells_on[-1]), cycles=cycles,
                   resting=resting)


def event_codes(cells, low=LOW_CELL, high=HIGH_CELL):
    """Codes at which a[low] falls and a[high] rises, with the cells below the active one on."""
    share = float(cells.on(cells.threshold))
    return low - 1 + share, high - 1 + share


# Bench

@dataclass
class Steps:
    """What the loop runs take from the transistors: the worst settled codes, drifts and responses."""
    targets: dict
    codes: dict
    drifts: dict
    responses: dict


def measure_steps(corner, fit, workers=2):
    """The worst settled codes of the fit's band, with the fast and settled drifts and the bias's response."""
    band = fit.ring.band
    began = time.time()

    # Find the worst settled codes
    mids = neighbour_mid_codes(corner, fit)
    targets = dict(zip(("low", "high"), settled_targets(mids, band)))
    levels = {name: model.settled_levels(fit, hertz) for name, hertz in targets.items()}
    codes = {name: float(np.interp(hertz, fit.ring.freq, fit.ring.codes)) for name, hertz in targets.items()}
    log(f"band {band}: 4.0 GHz half-way to a neighbour's mid-code at code {codes['low']:.2f} "
        f"({targets['low'] / 1e9:.4f} GHz) and code {codes['high']:.2f} ({targets['high'] / 1e9:.4f} GHz)")

    # Measure the drifts and the response
    drifts = ring_drifts(corner, band, (levels["low"], levels["high"]), workers)
    for name, drift in drifts.items():
        log(f"code {codes[name]:.2f}: {drift.base_hz / 1e9:.4f} GHz, rail {drift.rail:.4f} V; "
            + ", ".join(f"{sign * STEP * 1e3:+.0f} mV fast {drift.fast_hz[sign] / 1e6:+.2f} MHz, "
                        f"settled {drift.settled_hz[sign] / 1e6:+.2f} MHz" for sign in SIGNS))
    responses = rail_responses(corner, band, {name: drift.rail for name, drift in drifts.items()}, workers)
    for (name, sign), response in responses.items():
        log(f"rail current at code {codes[name]:.2f}, {sign * STEP * 1e3:+.0f} mV: "
            f"{response.fast_share * 100:.1f} % fast, slow time constant {response.tau * 1e6:.1f} us")
    log(f"ring and bias runs took {time.time() - began:.0f} s of wall time")
    return Steps(targets, codes, drifts, responses)


def run_steps(fit, steps, whole=False):
    """The loop in lock at the table's trims through each step from each worst settled code.

    With whole set, the slow part follows the whole measured response instead of turning
    into its straight line at FOLLOW.
    """
    trims = TRIM_TABLE[fit.ring.band]
    began = time.time()
    low_code, high_code = event_codes(fit.cells)
    figures = {"supply_step_code_low": steps.codes["low"], "supply_step_code_high": steps.codes["high"]}
    events = 0
    outside = 0
    losses = 0
    restless = 0
    peak = 0.0
    room = math.inf
    for name in ("low", "high"):
        shifted = shifted_fit(fit, steps.targets[name])
        loop = model.Loop(shifted, *trims)
        settled = loop.start(model.settled_levels(shifted, TARGET_HZ), shifted.pump1.rest, 0.0)
        loop.run(settled, PRE_CYCLES)
        drift = steps.drifts[name]
        for sign in SIGNS:
            response = steps.responses[name, sign]
            follow = response.time[-1] if whole else FOLLOW
            state = copy.deepcopy(settled)
            offset, until = step_offset(drift.fast_hz[sign], drift.settled_hz[sign], response, state.ref_time,
                                        follow=follow)
            result = step_run(shifted, trims, state, offset, until)
            step = "up" if sign > 0 else "down"
            lost = result.window_miss > 1 or result.slipped
            log(f"code {steps.codes[name]:.2f}, {sign * STEP * 1e3:+.0f} mV: {result.cycles} cycles, code "
                f"{result.code_before:.2f} to {result.code_after:.2f} (least {result.code_least:.2f}, most "
                f"{result.code_most:.2f}), {result.events} array events, offset {result.lock_offset * 1e12:+.1f} ps "
                f"before and {result.peak_offset * 1e12:.1f} ps at most, window count within "
                f"{result.window_miss} of {LOCK_WINDOW}" + (", cycle slip" if result.slipped else ""))
            if lost:
                log(f"lock lost through the {step} step from code {steps.codes[name]:.2f}, counted as an event")
            if not result.resting:
                log(f"the array still moved after {result.cycles} cycles of the {step} step from code "
                    f"{steps.codes[name]:.2f}, counted as an event")
            missed = result.events + int(lost) + int(not result.resting)
            if not in_range(fit.vdd + sign * STEP):
                log(f"the {step} step from code {steps.codes[name]:.2f} ends at {fit.vdd + sign * STEP:.3f} V, "
                    f"outside the supply range, so its {missed} events are printed apart and not counted")
                outside += missed
                continue
            room = min(room, result.code_least - low_code, high_code - result.code_most)
            losses += int(lost)
            restless += int(not result.resting)
            events += missed
            peak = max(peak, result.peak_offset)
            figures[f"supply_step_fast_{name}_{step}_mhz"] = drift.fast_hz[sign] / 1e6
            figures[f"supply_step_settled_{name}_{step}_mhz"] = drift.settled_hz[sign] / 1e6
    log(f"a[{LOW_CELL}] falls below code {low_code:.2f} and a[{HIGH_CELL}] rises above code {high_code:.2f}; "
        f"the runs kept {room:.2f} cells from either; the loop runs took {time.time() - began:.0f} s of wall time")
    figures["supply_step_tau_us"] = float(np.mean([response.tau for response in steps.responses.values()])) * 1e6
    figures["supply_step_room_cells"] = room
    figures["supply_step_offset_ps"] = peak * 1e12
    figures["supply_step_lock_losses"] = losses
    figures["supply_step_restless"] = restless
    figures["supply_step_events"] = int(events)
    figures["supply_step_events_outside_range"] = int(outside)
    return figures


def in_range(supply, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1]):
    """Whether a supply lies within the specification's range."""
    return low - 1e-9 <= supply <= high + 1e-9


def step_figures(corner, fit, workers=2, whole=False):
    """Supply steps of +STEP and -STEP with SUPPLY_EDGE edges in lock from either worst settled code."""
    return run_steps(fit, measure_steps(corner, fit, workers), whole)
