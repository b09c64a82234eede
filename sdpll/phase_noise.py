"""Phase noise and jitter estimate"""

import math

import numpy as np

from sdpll.measure import _edges as _rising
from sdpll.measure import _scalar, _vector

# Band of bins averaged at each offset of a sampled spectrum
SMOOTHING = 1.1


def _positive(name, value):
    return _scalar(name, value, positive=True)


# Impulse sensitivity from charge kicks

def kick_shifts(edges, kicks, settle, order=3):
    """Lasting time shift of a periodic edge train at each kick, by one least-squares fit.

    The edges are modelled as a slow polynomial in the edge index (the period and its
    drift) plus one step at each kick. Edges within settle after a kick are left out,
    because the waveform's amplitude is still recovering there. Returns the shifts
    (positive: later edges), the residual RMS and the period, all in seconds.
    """
    edges = _rising("edges", edges, least=4)
    kicks = _rising("kick times", kicks)
    settle = _positive("settle", settle)
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("every kick must fall inside the edge train")
    kept = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        kept &= ~((edges >= kick) & (edges < kick + settle))
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    free = np.histogram(edges[kept], bins=bounds)[0]
    if free[0] < order + 1 or free[-1] < 1 or np.any(free[1:-1] < 1):
        raise ValueError(f"too few settled edges around the kicks (least {free.min()}); "
                         f"space the kicks further apart or shorten settle")
    index = np.arange(edges.size, dtype=float)
    scaled = 2.0 * index / index[-1] - 1.0
    columns = [scaled ** power for power in range(order + 1)]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[kept]
    solution, *_ = np.linalg.lstsq(matrix, edges[kept], rcond=None)
    residual = edges[kept] - matrix @ solution
    period = 2.0 * solution[1] / index[-1]
    return solution[order + 1:], float(np.sqrt(np.mean(residual ** 2))), float(period)


def kick_phases(kick_times, reference_edges, period):
    """Phase of each kick in cycles (0 to 1) after the last reference edge before it."""
    kick_times = _vector("kick times", kick_times)
    reference_edges = _rising("reference edges", reference_edges)
    period = _positive("period", period)
    last = np.searchsorted(reference_edges, kick_times, side="right") - 1
    if np.any(last < 0):
        raise ValueError("a kick comes before the first reference edge")
    since = kick_times - reference_edges[last]
    if np.any(since > 1.5 * period):
        raise ValueError("a kick lies more than a period after its reference edge")
    return np.mod(since / period, 1.0)


def sensitivity(shifts, charges, period):
    """Phase advance per charge (rad/C) of each kick; a later edge is a phase lag."""
    shifts = _vector("shifts", shifts)
    charges = _vector("charges", charges)
    if shifts.size != charges.size or np.any(charges == 0):
        raise ValueError("each shift needs its own nonzero charge")
    return -2.0 * np.pi * shifts / (_positive("period", period) * charges)


def periodic_profile(phases, values, grid):
    """Values at phases (cycles) interpolated linearly onto grid, wrapping at one cycle."""
    phases = np.mod(_vector("phases", phases, least=2), 1.0)
    values = _vector("values", values, least=2)
    grid = _vector("grid", grid)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases for {values.size} values")
    if np.unique(phases).size != phases.size:
        raise ValueError("two samples share one phase")
    return np.interp(np.mod(grid, 1.0), phases, values, period=1.0)


def uniform_phases(points):
    return np.arange(points) / points


def fourier_power(profile, harmonics):
    """|H_n|^2 for n = 0 .. harmonics of a profile sampled uniformly over one cycle."""
    profile = _vector("profile", profile, least=2)
    coefficients = np.fft.rfft(profile) / profile.size
    if harmonics >= coefficients.size:
        raise ValueError(f"{profile.size} points hold no harmonic {harmonics}")
    return np.abs(coefficients[:harmonics + 1]) ** 2


# Phase noise of each kind of source, one-sided S_phi in rad^2/Hz

def white_cyclostationary(sensitivity_profile, white):
    """Coefficient c of S_phi(f) = c / (2 pi f)^2 for white noise of density white(t) (A^2/Hz).

    Noise current i(t) moves the phase at h(t) i(t), so over a long time the phase
    diffuses with D = <h^2 S> / 2 and its one-sided spectrum is <h^2 S> / (2 pi f)^2.
    """
    profile = _vector("sensitivity", sensitivity_profile, least=2)
    white = _vector("white density", white, least=2)
    if profile.size != white.size or np.any(white < 0):
        raise ValueError("the white density must be non-negative at every point of the profile")
    return float(np.mean(profile ** 2 * white))


def flicker_cyclostationary(sensitivity_profile, flicker):
    """Coefficient c(f) of S_phi(f) = c(f) / (2 pi f)^2 for slow noise of density flicker(t, f).

    flicker has one row a point of the cycle and one column an offset. A slow noise scaled
    over the cycle by its bias moves the phase at its cycle mean <h sqrt(S)>, which is where
    Gamma_dc enters.
    """
    profile = _vector("sensitivity", sensitivity_profile, least=2)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 2 or flicker.shape[0] != profile.size or not np.all(np.isfinite(flicker)):
        raise ValueError(f"the flicker density needs shape ({profile.size}, offsets), got {flicker.shape}")
    if np.any(flicker < 0):
        raise ValueError("the flicker density cannot be negative")
    return np.mean(profile[:, None] * np.sqrt(flicker), axis=0) ** 2


def stationary(harmonic_power, density, harmonic_density):
    """Coefficient c(f) of S_phi(f) = c(f) / (2 pi f)^2 for a stationary current noise.

    density (A^2/Hz) is taken at the offsets and harmonic_density at n f0 for n = 1 ..
    len(harmonic_density); harmonic_power is |H_n|^2 from fourier_power. The noise near each
    harmonic folds down from both sides of it.
    """
    power = _vector("harmonic power", harmonic_power, least=1)
    density = _vector("density", density)
    harmonic_density = _vector("harmonic density", harmonic_density)
    if harmonic_density.size != power.size - 1:
        raise ValueError(f"{power.size - 1} harmonics need as many densities, got {harmonic_density.size}")
    if np.any(density < 0) or np.any(harmonic_density < 0):
        raise ValueError("noise densities cannot be negative")
    return power[0] * density + 2.0 * float(np.dot(power[1:], harmonic_density))


def phase_from_coefficient(offsets, coefficient):
    offsets = _vector("offsets", offsets)
    return np.asarray(coefficient, dtype=float) / (2.0 * np.pi * offsets) ** 2


def phase_from_frequency(offsets, frequency_density):
    """S_phi from a frequency noise density S_f (Hz^2/Hz)."""
    offsets = _vector("offsets", offsets)
    return np.asarray(frequency_density, dtype=float) / offsets ** 2


def phase_from_timing(timing_density, carrier):
    """S_phi at a carrier from a timing noise density (s^2/Hz)."""
    return (2.0 * np.pi * _positive("carrier", carrier)) ** 2 * np.asarray(timing_density, dtype=float)


def pump_timing(white, flicker, width, current, f_ref):
    """Timing noise density (s^2/Hz) at the PFD of a pump noise that flows for width a period.

    White noise over the pulse adds a charge of variance white * width / 2 each cycle, which
    aliases flat to f_ref / 2; slow noise scales the charge by width alone.
    """
    width = _positive("width", width)
    current = _positive("current", current)
    f_ref = _positive("f_ref", f_ref)
    return white * width / (current ** 2 * f_ref) + np.asarray(flicker, dtype=float) * (width / current) ** 2


def edge_white_variance(tau, sensitivity, white):
    """Timing variance (s^2) that white current noise adds to one driven edge.

    sensitivity (s/C) is the edge's shift per charge put into the node at each tau, and white
    (A^2/Hz, one-sided) the density of the current into it there. A white current of one-sided
    density W has the autocorrelation W / 2 delta(t), so the variance is the integral of
    sensitivity^2 W / 2 over tau.
    """
    tau = _rising("tau", tau, least=2)
    sensitivity = _vector("sensitivity", sensitivity, least=2)
    white = _vector("white density", white, least=2)
    if sensitivity.size != tau.size or white.size != tau.size:
        raise ValueError(f"{tau.size} points of tau need as many sensitivities and densities, "
                         f"got {sensitivity.size} and {white.size}")
    if np.any(white < 0):
        raise ValueError("the white density cannot be negative")
    return float(np.trapezoid(sensitivity ** 2 * white / 2.0, tau))


def edge_flicker_density(tau, sensitivity, flicker):
    """Timing density (s^2/Hz) at each offset of a slow current noise into one node of a driven edge.

    flicker has one row a point of tau and one column an offset. A noise slow against the edge
    shifts every edge alike, by its amplitude weighted with the signed sensitivity.
    """
    tau = _rising("tau", tau, least=2)
    sensitivity = _vector("sensitivity", sensitivity, least=2)
    if sensitivity.size != tau.size:
        raise ValueError(f"{tau.size} points of tau for {sensitivity.size} sensitivities")
    if flicker is None:
        raise ValueError("the flicker density is missing")
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 2 or flicker.shape[0] != tau.size or not np.all(np.isfinite(flicker)):
        raise ValueError(f"the flicker density needs shape ({tau.size}, offsets), got {flicker.shape}")
    if np.any(flicker < 0):
        raise ValueError("the flicker density cannot be negative")
    return np.trapezoid(sensitivity[:, None] * np.sqrt(flicker), tau, axis=0) ** 2


def sampled_white(variance, f_sample):
    """One-sided density (s^2/Hz) of independent edge errors of variance (s^2), sampled at f_sample."""
    variance = _scalar("variance", variance)
    if variance < 0:
        raise ValueError(f"variance must be non-negative, not {variance}")
    return 2.0 * variance / _positive("f_sample", f_sample)


def single_sideband_dbc(phase_density):
    """L(f) in dBc/Hz from a one-sided phase spectrum."""
    return 10.0 * np.log10(np.asarray(phase_density, dtype=float) / 2.0)


# Loop shaping and integration

def vco_shaping(closed):
    """|1 - H|^2 for a source at the ring."""
    return np.abs(1.0 - np.asarray(closed)) ** 2


def input_shaping(closed, ratio):
    """N^2 |H|^2 for a phase source at the PFD, in reference radians."""
    return ratio ** 2 * np.abs(np.asarray(closed)) ** 2


def integrated_jitter(offsets, phase_density, carrier, low=1e6, high=100e6):
    """RMS jitter (s) of a one-sided phase spectrum integrated from low to high.

    Both sidebands are held in the one-sided S_phi = 2 L(f). The spectrum is interpolated
    as a power law between its points.
    """
    offsets = _rising("offsets", offsets, least=2)
    density = _vector("phase density", phase_density, least=2)
    if density.size != offsets.size or np.any(density <= 0):
        raise ValueError("the phase density must be positive at every offset")
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"the band {low:g} to {high:g} Hz lies outside the offsets "
                         f"{offsets[0]:g} to {offsets[-1]:g} Hz")
    grid = np.geomspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))
    variance = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(variance) / (2.0 * np.pi * _positive("carrier", carrier))


# Spread on

def accumulated_phase(moduli, ideal):
    """Excess VCO cycles at each fb edge: the sum of modulus minus the ideal ratio."""
    moduli = _vector("moduli", moduli, least=2)
    ideal = _vector("ideal ratios", ideal, least=2)
    if moduli.size != ideal.size:
        raise ValueError(f"{moduli.size} moduli for {ideal.size} ideal ratios")
    return np.cumsum(moduli - ideal)


def sampled_spectrum(sequence, f_sample, offsets, segment=4096):
    """One-sided density (units^2/Hz) of a sequence sampled at f_sample, Welch-averaged, at offsets."""
    sequence = _vector("sequence", sequence, least=2 * segment)
    f_sample = _positive("f_sample", f_sample)
    offsets = _vector("offsets", offsets)
    window = np.hanning(segment)
    step = segment // 2
    starts = range(0, sequence.size - segment + 1, step)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = sequence[start:start + segment]
        piece = piece - np.mean(piece)
        power += np.abs(np.fft.rfft(piece * window)) ** 2
    power /= len(starts)
    density = 2.0 * power / (f_sample * np.sum(window ** 2))
    density[0] /= 2.0
    freq = np.fft.rfftfreq(segment, 1.0 / f_sample)
    if offsets.max() * SMOOTHING > freq[-1] or offsets.min() / SMOOTHING < freq[1]:
        raise ValueError(f"offsets {offsets.min():g} to {offsets.max():g} Hz lie outside "
                         f"{freq[1] * SMOOTHING:g} to {freq[-1] / SMOOTHING:g} Hz")

    # Average the bins within a tenth either side of each offset
    result = np.empty(offsets.size)
    for index, offset in enumerate(offsets):
        inside = (freq >= offset / SMOOTHING) & (freq <= offset * SMOOTHING)
        if not np.any(inside):
            raise ValueError(f"no bin within {offset / SMOOTHING:g} to {offset * SMOOTHING:g} Hz")
        result[index] = np.mean(density[inside])
    return result


def mash_phase(moduli, ideal, f_ref, offsets, segment=4096):
    """One-sided phase density (VCO rad^2/Hz) at the divider of a modulus sequence against its ideal ratios.

    The ideal ratios carry the triangle, so their deterministic frequency is removed and only
    the quantisation noise is left.
    """
    cycles = accumulated_phase(moduli, ideal)
    cycles = cycles - np.polyval(np.polyfit(np.arange(cycles.size), cycles, 1), np.arange(cycles.size))
    return (2.0 * np.pi) ** 2 * sampled_spectrum(cycles, f_ref, offsets, segment)


# Accumulated jitter of a free-running edge train

def accumulated_variance(edges, lags):
    """var(t[n + N] - t[n]) over every n, for each lag N in cycles, of a train of one edge a cycle (s^2).

    The variance removes the mean difference, N times the mean period.
    """
    edges = _rising("edges", edges, least=4)
    lags = _vector("lags", lags)
    if np.any(lags != np.round(lags)) or np.any(lags < 1):
        raise ValueError("every lag must be a whole number of cycles, at least 1")
    if lags.max() > edges.size // 4:
        raise ValueError(f"a lag of {lags.max():.0f} cycles needs at least {4 * lags.max():.0f} edges, "
                         f"got {edges.size}")
    return np.array([np.var(edges[lag:] - edges[:-lag]) for lag in lags.astype(int)])


def diffusion_slope(lags, variances):
    """Slope (s^2 a cycle) and intercept (s^2) of the fit variance = intercept + slope * N.

    Each point is weighted by 1 / N^3. For a random walk the estimate at lag N from a record
    of M cycles scatters with a variance near (slope N)^2 N / M, so the short lags hold most
    of what the record knows about the slope, and an unweighted fit would be ruled by the
    scatter of the longest lags.
    """
    lags = _vector("lags", lags, least=3)
    variances = _vector("variances", variances, least=3)
    if lags.size != variances.size:
        raise ValueError(f"{lags.size} lags for {variances.size} variances")
    if np.any(lags < 1) or np.unique(lags).size != lags.size:
        raise ValueError("the lags must be distinct and at least 1")
    if np.any(variances < 0):
        raise ValueError("a variance cannot be negative")
    weight = np.sqrt(lags ** -3.0)
    matrix = np.column_stack([np.ones_like(lags), lags]) * weight[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(matrix, variances * weight, rcond=None)
    return float(slope), float(intercept)


def held_sample_sigma(density, hold):
    """RMS (A) of a sample-and-hold sequence, held for hold seconds a sample, of one-sided
    density (A^2/Hz) well below 1 / hold: the density is 2 s^2 hold."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the density must be finite and non-negative")
    return np.sqrt(density / (2.0 * _positive("hold", hold)))


def cycle_variance(coefficient, period):
    """Timing variance (s^2) that white noise of coefficient c adds each cycle.

    The phase variance grows as c t / 2, so the edge time's grows as c t / (2 (2 pi f0)^2).
    """
    coefficient = float(coefficient)
    if not math.isfinite(coefficient) or coefficient < 0:
        raise ValueError(f"the coefficient must be finite and non-negative, not {coefficient}")
    period = _positive("period", period)
    return coefficient * period / (2.0 * (2.0 * np.pi / period) ** 2)


def density_at_offset(white, offset):
    """A density on a uniform grid of one cycle, read offset cycles later: white(theta + offset).

    The square root is interpolated, as a current source scaled by it would be.
    """
    white = _vector("white density", white, least=2)
    if np.any(white < 0):
        raise ValueError("a density cannot be negative")
    grid = uniform_phases(white.size)
    return periodic_profile(grid, np.sqrt(white), grid + float(offset)) ** 2
