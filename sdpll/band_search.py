"""Band search on ring counts"""

import math

import numpy as np

BANDS = 16
BITS = 4


class CountError(ValueError):
    """A trial's edges do not give its count, or its ring is still moving where the run stops."""


def _replay(trials, target):
    """Replay sdpll_band_search over (band, count) trials: the next band, or None and the band chosen."""
    trials = [(int(band), float(count)) for band, count in trials]
    for band, count in trials:
        if not 0 <= band < BANDS or not math.isfinite(count):
            raise CountError(f"trial ({band}, {count}) is not a band and a count")
    queue = iter(trials)
    result = 0
    lower = upper = None

    # Keep each bit, MSB first, while the count is at most the target
    for bit in reversed(range(BITS)):
        band = result | (1 << bit)
        trial = next(queue, None)
        if trial is None:
            return band, None
        if trial[0] != band:
            raise CountError(f"the search measures band {band} here, not band {trial[0]}")
        if trial[1] <= target:
            result, lower = band, trial[1]
        else:
            upper = trial[1] if bit == 0 else None

    # Measure whichever neighbour has no count yet
    neighbour = None
    if lower is None:
        neighbour = result
    elif upper is None and result != BANDS - 1:
        neighbour = result + 1
    if neighbour is not None:
        trial = next(queue, None)
        if trial is None:
            return neighbour, None
        if trial[0] != neighbour:
            raise CountError(f"the search measures band {neighbour} here, not band {trial[0]}")
        if neighbour == result:
            lower = trial[1]
        else:
            upper = trial[1]
    if next(queue, None) is not None:
        raise CountError(f"{len(trials)} trials, more than the search makes")

    # Pick the band nearer to the target
    take_upper = upper is not None and (lower is None or abs(upper - target) < abs(lower - target))
    return None, result + 1 if take_upper else result


def next_trial(trials, target):
    """Band that the search measures after the (band, count) trials, or None once it is done."""
    return _replay(trials, target)[0]


def chosen_band(trials, target):
    """Band that the search settles on after all its trials."""
    following, chosen = _replay(trials, target)
    if following is not None:
        raise CountError(f"the search is not done, band {following} comes next")
    return chosen


def _edges(edges, least=2):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise CountError("edges are not numbers") from None
    if edges.ndim != 1 or edges.size < least:
        raise CountError(f"{edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise CountError("edges are not finite and strictly increasing")
    return edges


def cycles(edges, start, stop):
    """Ring cycles between start and stop, from the rising edges around them, in cycles."""
    edges = _edges(edges)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise CountError(f"interval {start!r} to {stop!r} is empty")
    if edges[0] > start or edges[-1] < stop:
        raise CountError(f"edges span {edges[0]:.6e} to {edges[-1]:.6e} s, "
                         f"not {start:.6e} to {stop:.6e} s")
    position = np.interp([start, stop], edges, np.arange(edges.size, dtype=float))
    return float(position[1] - position[0])


def end_frequency(edges, span, least=8):
    """Frequency at the last edge and its slope (Hz and Hz/s), from the edges of the last span.

    The cycle index is fitted by a parabola in the edge time, which keeps the edges' own
    timing noise out of the slope better than a line through the periods would.
    """
    edges = _edges(edges)
    if not span > 0:
        raise CountError(f"span {span!r} must be positive")
    last = edges[-1]
    inside = edges[edges >= last - span]
    if inside.size < least or inside[0] > last - 0.9 * span:
        raise CountError(f"{inside.size} edges over the last {span:.3g} s, a span of at least {least} "
                         f"edges needed")
    curve, slope, _ = np.polyfit((inside - last) / span, np.arange(inside.size, dtype=float), 2)
    return float(slope / span), float(2 * curve / span ** 2)


def window_count(edges, start, stop, ratio, span, limit):
    """div_clk count of a window from start to stop, and how it was reached.

    edges are the ring's rising edges up to where the run stopped. If they end before stop, the
    cycles up to the last edge are counted and the frequency at that edge carries the count on
    to stop. The slope over the last span, carried on linearly over that rest, would move the
    count by `drift`; a drift larger than limit in magnitude fails, because the ring has not
    stopped moving. Returns count, drift, the carried time (s) and the frequency at the end (Hz).
    """
    edges = _edges(edges)
    if not ratio > 0 or not limit > 0:
        raise CountError(f"ratio {ratio!r} and limit {limit!r} must be positive")
    if edges[-1] >= stop:
        return {"count": cycles(edges, start, stop) / ratio, "drift": 0.0, "carried": 0.0,
                "frequency": float("nan")}
    if edges[-1] - span < start:
        raise CountError(f"the run stops {(edges[-1] - start) * 1e9:.1f} ns into the window, "
                         f"under the {span * 1e9:.1f} ns that the drift is judged over")
    frequency, slope = end_frequency(edges, span)
    rest = stop - edges[-1]
    count = (cycles(edges, start, edges[-1]) + frequency * rest) / ratio
    drift = slope * rest ** 2 / 2 / ratio
    if abs(drift) > limit:
        raise CountError(f"the ring still moves by {slope * 1e-6 * 1e-9:+.4f} MHz/ns where the run stops, "
                         f"which carried over the last {rest * 1e9:.0f} ns is {drift:+.3f} count, "
                         f"beyond {limit} count")
    return {"count": count, "drift": drift, "carried": rest, "frequency": frequency}


def settled_frequency(edges, span, window, ratio, limit):
    """Frequency at the end of a settled run (Hz) and the drift its slope would give over one window.

    A drift beyond limit in magnitude fails, because the run has not settled.
    """
    frequency, slope = end_frequency(edges, span)
    drift = slope * window ** 2 / 2 / ratio
    if abs(drift) > limit:
        raise CountError(f"the settled run still moves by {slope * 1e-6 * 1e-9:+.4f} MHz/ns at its end, "
                         f"{drift:+.3f} count over one window, beyond {limit} count")
    return frequency, drift


def settling_time(edges, start, final, tolerance, block):
    """Time after start from which every block's mean frequency lies within tolerance of final, in s.

    The blocks are consecutive, `block` long, from the first edge after start to the last edge.
    """
    edges = _edges(edges)
    if not (tolerance > 0 and block > 0 and math.isfinite(final) and math.isfinite(start)):
        raise CountError(f"tolerance {tolerance!r}, block {block!r}, start {start!r} and final {final!r} "
                         f"must be usable")
    origin = max(start, edges[0])
    blocks = int((edges[-1] - origin) / block * (1 + 1e-9))
    if origin - start > block or blocks < 2:
        raise CountError("the edges do not cover two blocks after start")
    settled = 0.0
    for index in range(blocks):
        opens = origin + index * block
        closes = min(opens + block, edges[-1])
        if abs(cycles(edges, opens, closes) / (closes - opens) - final) > tolerance:
            settled = closes - start
    return settled
