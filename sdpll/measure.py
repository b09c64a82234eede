"""Loop waveform measurements"""

import math

import numpy as np
from scipy import fft

# Resampling limit, 61 fs at a 4 ns reference period
MAX_PER_PERIOD = 65536


class PairingError(ValueError):
    """An fb edge has no reference edge of its own within half a period."""


def _vector(name, data, least=1):
    """A finite 1-D float array of at least `least` points."""
    if data is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} points, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, data, least=1):
    """Edge times, strictly increasing."""
    array = _vector(name, data, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, value, least=2):
    """A time axis and its samples, of equal length."""
    time = _vector("time", time, least)
    value = _vector("value", value, least)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points and value {value.size}")

    # Accept repeated time points, since a step of zero length does no harm
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if time[-1] <= time[0]:
        raise ValueError("time spans no interval")
    return time, value


def _scalar(name, number, positive=False):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {number!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _count(name, number, least=1):
    valid = isinstance(number, (int, np.integer)) and not isinstance(number, bool)
    if not valid or number < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {number!r}")
    return int(number)


def crossings(time, value, level, edge):
    """Linearly interpolated times where value crosses level on a "rise" or "fall"."""
    time, value = _waveform(time, value)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Find state changes, counting a sample at the level as above it
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each step
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def _pair(ref_edges, fb_edges):
    """Reference index and fb-minus-ref offset of each fb edge."""
    ref = _edges("ref_edges", ref_edges, least=2)
    fb = _edges("fb_edges", fb_edges, least=1)
    half = 0.5 * np.median(np.diff(ref))

    # Take the nearer of the two reference edges around each fb edge
    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    before = after - 1
    nearest = np.where(fb - ref[before] <= ref[after] - fb, before, after)
    offset = fb - ref[nearest]

    # Reject far, shared or skipped pairings
    far = np.flatnonzero(np.abs(offset) >= half)
    if far.size:
        first = far[0]
        raise PairingError(f"fb edge at {fb[first]:.6e} s is {offset[first]:.3e} s from "
                           f"the nearest reference edge, beyond half a period")
    step = np.diff(nearest)
    if np.any(step == 0):
        raise PairingError("two fb edges share one reference edge")
    if np.any(step > 1):
        raise PairingError("a reference edge between fb edges has no fb edge")
    return nearest, offset


def offsets(ref_edges, fb_edges):
    """Offset of each fb edge from its nearest reference edge, positive when fb lags."""
    return _pair(ref_edges, fb_edges)[1]


def offset_drift(ref_edges, fb_edges):
    """Offset of the fb edge paired with every reference edge, and its change from the first to the last.

    fb edges more than half a period outside the reference edges are ignored; every reference
    edge must have exactly one fb edge. Returns offsets, start, end and drift in seconds,
    positive when fb lags.
    """
    ref = _edges("ref_edges", ref_edges, least=2)
    fb = _edges("fb_edges", fb_edges, least=1)
    half = 0.5 * np.median(np.diff(ref))
    near = fb[(fb > ref[0] - half) & (fb < ref[-1] + half)]
    if near.size != ref.size:
        raise PairingError(f"{near.size} fb edges for {ref.size} reference edges")
    found = _pair(ref, near)[1]
    return {"offsets": found, "start": float(found[0]), "end": float(found[-1]),
            "drift": float(found[-1] - found[0])}


def div_counts(vco_edges, ref_edges):
    """VCO rising edges in each reference period [ref[i], ref[i+1])."""
    vco = _edges("vco_edges", vco_edges, least=2)
    ref = _edges("ref_edges", ref_edges, least=2)

    # Refuse periods the VCO record does not cover, which would read short
    if vco[0] > ref[0] or vco[-1] < ref[-1]:
        raise ValueError(f"VCO edges span {vco[0]:.6e} to {vco[-1]:.6e} s, "
                         f"reference edges {ref[0]:.6e} to {ref[-1]:.6e} s")
    return np.diff(np.searchsorted(vco, ref, side="left"))


def locked(ref_edges, fb_edges, out_edges, ratio=16, window=16, offset_tol=5e-12, ppm=100):
    """Lock flag and details over the last `window` reference cycles.

    The offsets are taken at the last `window` reference edges and the
    frequency over the `window` periods that end at the last one. The details
    hold offset_spread (largest departure from the mean) and offset_mean in
    seconds, freq_error_ppm, and paired, which is False when an fb edge is
    missing or doubled in the window.
    """
    ref = _edges("ref_edges", ref_edges, least=2)
    fb = _edges("fb_edges", fb_edges, least=1)
    out = _edges("out_edges", out_edges, least=2)
    ratio = _scalar("ratio", ratio, positive=True)
    window = _count("window", window, least=2)
    offset_tol = _scalar("offset_tol", offset_tol, positive=True)
    ppm = _scalar("ppm", ppm, positive=True)

    # Drop a last reference edge whose fb edge may fall after the record ends.
    # Only one is dropped, so a loop that stopped early cannot pass on older edges.
    half = 0.5 * np.median(np.diff(ref))
    if ref[-1] + half > out[-1]:
        ref = ref[:-1]
    if ref.size < window + 1:
        raise ValueError(f"{ref.size} reference edges, {window + 1} needed")
    span = ref[-(window + 1):]

    # Measure the output frequency over whole reference periods
    inside = out[(out >= span[0]) & (out <= span[-1])]
    if out[0] > span[0] or out[-1] < span[-1] or inside.size < 2:
        raise ValueError("output edges do not cover the lock window")
    f_ref = window / (span[-1] - span[0])
    f_out = (inside.size - 1) / (inside[-1] - inside[0])
    error_ppm = (f_out / (ratio * f_ref) - 1.0) * 1e6
    details = {"offset_spread": math.inf, "offset_mean": math.nan,
               "freq_error_ppm": float(error_ppm), "paired": False}

    # Pair fb edges with the window's reference edges
    near = fb[(fb > span[1] - half) & (fb < span[-1] + half)]
    try:
        if near.size != window:
            raise PairingError(f"{near.size} fb edges in a window of {window} cycles")
        found = offsets(span, near)
    except PairingError as error:
        details["reason"] = str(error)
        return False, details

    mean = float(np.mean(found))
    spread = float(np.max(np.abs(found - mean)))
    details.update(offset_spread=spread, offset_mean=mean, paired=True)
    flag = spread <= offset_tol and abs(error_ppm) <= ppm
    return bool(flag), details


def spur_dbc(time, value, f_ref, f_carrier, periods):
    """Reference sidebands of the output over the last `periods` reference periods."""
    time, value = _waveform(time, value)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    f_carrier = _scalar("f_carrier", f_carrier, positive=True)
    periods = _count("periods", periods)
    if f_carrier <= f_ref:
        raise ValueError("the carrier must lie above the reference frequency")

    # Place the window on whole reference periods at the end of the record
    t_stop = time[-1]
    t_start = t_stop - periods / f_ref
    if t_start < time[0]:
        raise ValueError(f"{periods} reference periods are longer than the record")

    # Check that the carrier falls on a bin of the window
    carrier_bin = f_carrier * periods / f_ref
    if abs(carrier_bin - round(carrier_bin)) > 1e-3:
        raise ValueError(f"carrier lies at bin {carrier_bin:.4f}, not on a bin; "
                         f"choose periods so that it does")
    carrier_bin = int(round(carrier_bin))

    # Refuse a record too coarse to hold the carrier
    inside = time[(time >= t_start) & (time <= t_stop)]
    if inside.size < 4 * carrier_bin:
        raise ValueError(f"{inside.size} samples for {carrier_bin} carrier cycles, "
                         f"at least 4 a cycle needed")

    # Resample at least as finely as the simulator stepped, and at 8 points a carrier cycle
    step = np.median(np.diff(inside))
    per_period = max(math.ceil(1.0 / (f_ref * step)) if step > 0 else MAX_PER_PERIOD,
                     math.ceil(8 * f_carrier / f_ref))
    per_period = min(per_period, MAX_PER_PERIOD)
    count = periods * per_period
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    samples = np.interp(grid, time, value)

    # Read carrier and sidebands from their bins
    spectrum = np.abs(fft.rfft(samples - samples.mean()))
    carrier = spectrum[carrier_bin]
    if carrier <= 0:
        raise ValueError("the waveform has no carrier")

    def level(offset_bin):
        ratio = spectrum[carrier_bin + offset_bin] / carrier
        return 20.0 * math.log10(ratio) if ratio > 0 else -math.inf

    lower = level(-periods)
    upper = level(periods)
    return {"lower_dbc": lower, "upper_dbc": upper, "spur_dbc": max(lower, upper)}


def edge_spur(edges, f_ref, t_start, t_stop, order=2):
    """Reference sideband of a clock from its rising-edge times over [t_start, t_stop].

    The edges are fitted, by least squares against their index, with a
    polynomial of the given order (the carrier and its slow drift) plus a
    sine and a cosine at f_ref in time. A phase modulation of peak time
    deviation A gives each sideband a level of pi f0 A against the carrier,
    in the narrow-band limit. Returns spur_dbc, the carrier f0 in Hz, and
    the sine and cosine terms of the deviation in seconds, which are the
    signed parts of an edge delay A sin(2 pi f_ref t + phase).
    """
    edges = _edges("edges", edges, least=2)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    order = _count("order", order, least=1)
    if t_stop <= t_start:
        raise ValueError("t_stop must follow t_start")
    if edges[0] > t_start or edges[-1] < t_stop:
        raise ValueError(f"edges span {edges[0]:.6e} to {edges[-1]:.6e} s, "
                         f"window {t_start:.6e} to {t_stop:.6e} s")
    periods = (t_stop - t_start) * f_ref
    if periods < 2 - 1e-9:
        raise ValueError(f"the window holds {periods:.2f} reference periods, at least 2 needed")

    # Refuse a clock that does not sample the reference tone eight times a period
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 8 * periods:
        raise ValueError(f"{inside.size} edges for {periods:.2f} reference periods")

    # Fit the drifting grid and the tone together
    index = np.arange(inside.size, dtype=float)
    scaled = 2.0 * index / index[-1] - 1.0
    angle = 2.0 * np.pi * f_ref * (inside - t_start)
    columns = [scaled ** power for power in range(order + 1)]
    columns += [np.sin(angle), np.cos(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), inside, rcond=None)
    sine, cosine = float(solution[-2]), float(solution[-1])

    # Take the carrier from the fitted grid's mean spacing
    carrier = inside.size - 1
    f0 = carrier / (inside[-1] - inside[0])
    amplitude = math.hypot(sine, cosine)
    level = math.pi * f0 * amplitude
    spur = 20.0 * math.log10(level) if level > 0 else -math.inf
    return {"spur_dbc": spur, "carrier_hz": float(f0), "sine_s": sine, "cosine_s": cosine}


def power_mw(time, supply_current, vdd, t_start, t_stop):
    """Mean power delivered by the supply over [t_start, t_stop], in mW."""
    time, current = _waveform(time, supply_current)
    vdd = _scalar("vdd", vdd, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError("t_stop must follow t_start")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data "
                         f"({time[0]:.6e} to {time[-1]:.6e} s)")

    # Integrate the interpolated current, with the window ends as extra points
    keep = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[keep], [t_stop]))
    samples = np.interp(points, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))

    # Flip the sign, since ngspice gives a delivering source a negative current
    power = -vdd * charge / (t_stop - t_start)
    if power <= 0:
        raise ValueError(f"the supply absorbs {-power:.4e} W on average; "
                         f"pass the voltage source's own current")
    return power * 1e3


def period_change(fb_edges, t_event):
    """First whole fb period after t_event minus the last whole one before it."""
    fb = _edges("fb_edges", fb_edges, least=4)
    t_event = _scalar("t_event", t_event)

    # Skip the period that straddles the event, if one does
    last = np.searchsorted(fb, t_event, side="right") - 1
    first = np.searchsorted(fb, t_event, side="left")
    if last < 1 or first > fb.size - 2:
        raise ValueError("two fb edges are needed on each side of the event")
    before = fb[last] - fb[last - 1]
    after = fb[first + 1] - fb[first]
    return float(after - before)


def model_error_pct(transistor_sequence, model_sequence):
    """RMS of the difference as a percentage of the transistor sequence RMS."""
    transistor = _vector("transistor_sequence", transistor_sequence, least=2)
    model = _vector("model_sequence", model_sequence, least=2)
    if transistor.size != model.size:
        raise ValueError(f"sequences differ in length ({transistor.size} and {model.size})")

    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise ValueError("the transistor sequence is all zero")
    return float(100.0 * np.sqrt(np.mean((transistor - model) ** 2)) / scale)


def rail_sign(a_volts, vdd):
    """+1 for a storage cell that rests above its threshold (a low, rail VDD), -1 below it (a high, rail ground)."""
    a_volts = _scalar("a_volts", a_volts)
    vdd = _scalar("vdd", vdd, positive=True)

    # Refuse a cell near its trip point, whose rail is not defined
    if a_volts < 0.3 * vdd:
        return 1
    if a_volts > 0.7 * vdd:
        return -1
    raise ValueError(f"a at {a_volts:.4g} V of {vdd:.4g} V shows no side of the threshold")


def drift_toward_rail(change_volts, a_volts, vdd, period):
    """Common-mode rate of the active pair in mV/us while one cell holds lock and its partner moves.

    change_volts is the partner's change of b over one period and a_volts its threshold output.
    The rate is positive when the partner heads for its own rail."""
    change_volts = _scalar("change_volts", change_volts)
    period = _scalar("period", period, positive=True)
    return rail_sign(a_volts, vdd) * change_volts / 2 / period * 1e-3
def miscounts(counts, moduli):
    """Number of divider periods whose VCO count differs from the programmed modulus."""
    counted = _vector("counts", counts)
    programmed = _vector("moduli", moduli)
    if counted.size != programmed.size:
        raise ValueError(f"{counted.size} periods counted for {programmed.size} programmed")
    if np.any(counted != np.round(counted)) or np.any(programmed != np.round(programmed)):
        raise ValueError("counts and moduli must be whole numbers")
    return int(np.count_nonzero(counted != programmed))
def ring_frequency(time, value, start, stop, low, high, least_edges=4):
    """Mean frequency of a full-swing wave between start and stop, in Hz.

    The swing must pass 20 % and 80 % of low..high and every period must lie
    within 5 % of the mean, so a stalled or stuttering ring raises.
    """
    time, value = _waveform(time, value)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    low, high = _scalar("low", low), _scalar("high", high)
    if high <= low:
        raise ValueError("high must lie above low")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    segment = value[window]
    swing = high - low
    if segment.min() > low + 0.2 * swing or segment.max() < low + 0.8 * swing:
        raise ValueError(f"swing {segment.min():.3f} to {segment.max():.3f} V does not reach the rails")
    edges = crossings(time[window], segment, low + 0.5 * swing, "rise")
    if edges.size < least_edges:
        raise ValueError(f"{edges.size} rising edges between {start:.4g} and {stop:.4g} s")
    periods = np.diff(edges)
    mean = (edges[-1] - edges[0]) / periods.size
    if np.max(np.abs(periods - mean)) > 0.05 * mean:
        raise ValueError("periods differ by more than 5 % within one window")
    return 1.0 / mean


def pulse_widths(time, value, starts, stops, low, high, invert=False):
    """Area width of a pulse in each window: the integral of the level as a share of the swing."""
    time, value = _waveform(time, value)
    starts = _vector("starts", starts)
    stops = _vector("stops", stops)
    if starts.size != stops.size or np.any(stops <= starts):
        raise ValueError("each window needs a start before its stop")
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise ValueError("a window lies outside the record")
    level = (value - low) / (high - low)
    if invert:
        level = 1.0 - level
    level = np.clip(level, 0.0, 1.0)
    widths = []
    for first, last in zip(starts, stops):
        keep = (time > first) & (time < last)
        points = np.concatenate(([first], time[keep], [last]))
        samples = np.interp(points, time, level)
        widths.append(float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))))
    return np.array(widths)


def moving_average_frequency(edges, counts, cycles_per_window):
    """Mean output frequency over every run of cycles_per_window divider cycles, with its mid time.

    edges holds the fb edges and counts[k] the ring cycles between edges[k] and edges[k + 1].
    """
    edges = _edges("edges", edges, least=2)
    counts = _vector("counts", counts)
    cycles_per_window = _count("cycles_per_window", cycles_per_window)
    if counts.size != edges.size - 1:
        raise ValueError(f"{counts.size} counts for {edges.size} edges")
    if counts.size < 2 * cycles_per_window:
        raise ValueError(f"{counts.size} cycles hold fewer than two windows")
    total = np.concatenate(([0.0], np.cumsum(counts)))
    first = np.arange(counts.size - cycles_per_window + 1)
    last = first + cycles_per_window
    freqs = (total[last] - total[first]) / (edges[last] - edges[first])
    return 0.5 * (edges[last] + edges[first]), freqs


def triangle(time, period, depth, delay=0.0):
    """Down-going triangle of the given depth and period: 0 at its top, -depth at its bottom."""
    phase = ((np.asarray(time, dtype=float) - delay) / period) % 1.0
    return -depth * (1.0 - np.abs(2.0 * phase - 1.0))


def spread_profile(times, freqs, period, depth_ideal, top, steps=512):
    """Depth of a spread profile and its largest departure from the ideal triangle.

    The depth is the span of the averaged frequency as a percentage of top. The ideal triangle
    keeps its period and depth and is fitted in offset and delay only, so as to make the largest
    departure least. Returns (depth_pct, error_pct of the ideal depth, delay, offset).
    """
    times = _vector("times", times, least=4)
    freqs = _vector("freqs", freqs, least=4)
    if times.size != freqs.size:
        raise ValueError(f"{times.size} times for {freqs.size} frequencies")
    period = _scalar("period", period, positive=True)
    depth_ideal = _scalar("depth_ideal", depth_ideal, positive=True)
    top = _scalar("top", top, positive=True)
    if times[-1] - times[0] < 0.75 * period:
        raise ValueError("the profile covers less than three quarters of a period")
    depth_pct = 100.0 * (freqs.max() - freqs.min()) / top

    # Scan the delay; for each the best offset is the middle of the residuals
    best = (math.inf, 0.0, 0.0)
    for delay in np.linspace(0.0, period, steps, endpoint=False):
        residual = freqs - triangle(times, period, depth_ideal, delay)
        high, low = residual.max(), residual.min()
        if 0.5 * (high - low) < best[0]:
            best = (0.5 * (high - low), delay, 0.5 * (high + low))

    # Refine the delay about the best step
    width = period / steps
    for delay in np.linspace(best[1] - width, best[1] + width, 41):
        residual = freqs - triangle(times, period, depth_ideal, delay)
        high, low = residual.max(), residual.min()
        if 0.5 * (high - low) < best[0]:
            best = (0.5 * (high - low), delay, 0.5 * (high + low))
    return depth_pct, 100.0 * best[0] / depth_ideal, best[1] % period, best[2]
