"""Phase noise estimate: known answers"""

import math

import numpy as np
import pytest

from sdpll import phase_noise as pn

PERIOD = 250e-12
F0 = 4.0e9


def edge_train(shifts, kick_slots, cycles=120, drift=2e-15, ringing=40e-15):
    """Edges with a slow period drift, a lasting step at each kick and ringing just after it."""
    index = np.arange(cycles)
    edges = 1e-9 + index * PERIOD + drift * (index / cycles) ** 2 * cycles
    kicks = []
    for slot, shift in zip(kick_slots, shifts):
        kick = 1e-9 + (slot + 0.3) * PERIOD
        kicks.append(kick)
        edges = edges + shift * (edges > kick)
        first = np.flatnonzero(edges > kick)[0]
        edges[first] += ringing
    return edges, np.array(kicks)


def test_kick_shifts_recovers_unequal_steps_in_either_order():
    for shifts in ([300e-15, -120e-15, 45e-15, -800e-15], [-800e-15, 45e-15, -120e-15, 300e-15]):
        edges, kicks = edge_train(np.array(shifts), [20, 40, 60, 80])
        found, residual, period = pn.kick_shifts(edges, kicks, settle=1.0 * PERIOD)
        assert found == pytest.approx(shifts, abs=0.5e-15)
        assert residual < 1e-16
        assert period == pytest.approx(PERIOD, rel=1e-4)


def test_kick_shifts_sees_the_ringing_without_settle():
    edges, kicks = edge_train(np.array([300e-15, -120e-15]), [30, 60])
    found, _, _ = pn.kick_shifts(edges, kicks, settle=0.1 * PERIOD)
    assert abs(found[0] - 300e-15) > 5e-15


def test_kick_shifts_refuses_crowded_kicks_and_garbled_edges():
    edges, kicks = edge_train(np.array([1e-13, 1e-13]), [30, 31])
    with pytest.raises(ValueError, match="too few settled edges"):
        pn.kick_shifts(edges, kicks, settle=1.5 * PERIOD)
    with pytest.raises(ValueError):
        pn.kick_shifts(edges[::-1], kicks, settle=PERIOD)
    bad = edges.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pn.kick_shifts(bad, kicks, settle=PERIOD)
    with pytest.raises(ValueError, match="inside"):
        pn.kick_shifts(edges, [edges[-1] + 1e-12], settle=PERIOD)


def test_sensitivity_sign_and_scale():
    # A kick that delays every later edge by a tenth of a period lags the phase by 2 pi / 10
    h = pn.sensitivity([PERIOD / 10, -PERIOD / 20], [1e-15, 2e-15], PERIOD)
    assert h == pytest.approx([-2 * np.pi / 10 / 1e-15, 2 * np.pi / 20 / 2e-15])


def test_kick_phases_follow_the_last_reference_edge():
    refs = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD + 1e-9
    phases = pn.kick_phases(refs[[0, 2]] + np.array([0.25, 0.75]) * PERIOD, refs, PERIOD)
    assert phases == pytest.approx([0.25, 0.75])
    with pytest.raises(ValueError):
        pn.kick_phases([refs[0] - 1e-12], refs, PERIOD)


def test_periodic_profile_wraps():
    values = pn.periodic_profile([0.1, 0.9], [1.0, 3.0], [0.0, 0.5, 0.95])
    assert values == pytest.approx([2.0, 1.0 + 2.0 * 0.4 / 0.8, 2.5])
    with pytest.raises(ValueError):
        pn.periodic_profile([0.1, 0.1], [1.0, 2.0], [0.5])


def test_fourier_power_of_a_cosine():
    grid = pn.uniform_phases(64)
    power = pn.fourier_power(3.0 + 2.0 * np.cos(2 * np.pi * grid + 0.4), 3)
    assert power == pytest.approx([9.0, 1.0, 0.0, 0.0], abs=1e-12)


def test_white_cyclostationary_weights_by_the_square():
    grid = pn.uniform_phases(100)
    h = np.where(grid < 0.5, 2.0, -1.0)
    white = np.where(grid < 0.5, 1.0, 4.0)
    assert pn.white_cyclostationary(h, white) == pytest.approx(0.5 * 4.0 + 0.5 * 4.0)


def test_flicker_cyclostationary_takes_the_signed_mean():
    grid = pn.uniform_phases(100)
    h = np.where(grid < 0.5, 1.0, -1.0)
    even = np.ones((100, 2))
    assert pn.flicker_cyclostationary(h, even) == pytest.approx([0.0, 0.0], abs=1e-30)
    half = np.where(grid[:, None] < 0.5, np.array([[4.0, 9.0]]), 0.0)
    assert pn.flicker_cyclostationary(h, half) == pytest.approx([1.0, 2.25])


def test_stationary_white_noise_matches_the_mean_square():
    grid = pn.uniform_phases(64)
    h = 1.0 + 0.5 * np.cos(2 * np.pi * grid) - 0.3 * np.sin(6 * np.pi * grid)
    power = pn.fourier_power(h, 3)
    value = pn.stationary(power, np.array([2e-24]), np.full(3, 2e-24))
    assert value == pytest.approx([np.mean(h ** 2) * 2e-24])
    with pytest.raises(ValueError):
        pn.stationary(power, np.array([2e-24]), np.full(2, 2e-24))


def test_white_phase_diffusion_against_a_random_walk():
    """A simulated white noise current through a known ISF diffuses the phase as predicted."""
    rng = np.random.default_rng(7)
    steps, cycles, trials = 50, 400, 400
    dt = PERIOD / steps
    grid = pn.uniform_phases(steps)
    h = 1e13 * (0.2 + np.sin(2 * np.pi * grid))
    density = 1e-22
    # White current of one-sided density S has variance S / (2 dt) in steps of dt
    current = rng.normal(0.0, math.sqrt(density / (2 * dt)), size=(trials, cycles, steps))
    phase = np.sum(current * h * dt, axis=(1, 2))
    coefficient = pn.white_cyclostationary(h, np.full(steps, density))
    # S_phi = c / (2 pi f)^2 is a random walk whose variance grows as c t / 2
    expected = coefficient * cycles * PERIOD / 2
    assert np.var(phase) == pytest.approx(expected, rel=0.15)


def test_integrated_jitter_of_a_flat_single_sideband_level():
    offsets = np.geomspace(1e6, 100e6, 11)
    level = np.full(offsets.size, -100.0)
    density = 2 * 10 ** (level / 10)
    assert pn.single_sideband_dbc(density) == pytest.approx(level)
    expected = math.sqrt(2 * 1e-10 * 99e6) / (2 * np.pi * F0)
    assert pn.integrated_jitter(offsets, density, F0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5.598e-12, rel=1e-3)


def test_integrated_jitter_of_a_falling_spectrum():
    offsets = np.geomspace(1e5, 1e9, 9)
    amplitude = 1e2
    density = amplitude / offsets ** 2
    expected = math.sqrt(amplitude * (1 / 1e6 - 1 / 100e6)) / (2 * np.pi * F0)
    assert pn.integrated_jitter(offsets, density, F0) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        pn.integrated_jitter(offsets[3:], density[3:], F0, low=1e6)
    with pytest.raises(ValueError):
        pn.integrated_jitter(offsets, -density, F0)


def test_vco_shaping_of_a_ring_spectrum_through_a_first_order_loop():
    offsets = np.geomspace(1e5, 1e9, 201)
    corner = 3e6
    closed = corner / (corner + 1j * offsets)
    amplitude = 1e3
    shaped = pn.vco_shaping(closed) * amplitude / offsets ** 2
    assert shaped == pytest.approx(amplitude / (offsets ** 2 + corner ** 2), rel=1e-9)
    variance = amplitude / corner * (math.atan(100e6 / corner) - math.atan(1e6 / corner))
    expected = math.sqrt(variance) / (2 * np.pi * F0)
    assert pn.integrated_jitter(offsets, shaped, F0) == pytest.approx(expected, rel=1e-4)


def test_vco_shaping_of_flat_noise_through_the_model_loop():
    from sdpll import model
    gains = model.Gains(kprop=1.5e9, icp1_r=0.17, tau=0.0, ki=3e13, ratio=16, t_ref=0.0)
    offsets = np.geomspace(1e5, 1e9, 50)
    w = 2 * np.pi * offsets
    k1 = gains.kprop * gains.icp1_r / gains.ratio
    k2 = gains.ki
    closed_form = w ** 4 / ((k2 - w ** 2) ** 2 + (k1 * w) ** 2)
    shaped = pn.vco_shaping(model.closed_loop(gains, offsets))
    assert shaped == pytest.approx(closed_form, rel=1e-9)
    closed = model.closed_loop(gains, offsets)
    assert pn.input_shaping(closed, 16) == pytest.approx(256 * np.abs(closed) ** 2, rel=1e-12)


def test_pump_timing_against_a_simulated_pump():
    """White pump noise over a short pulse each cycle gives the predicted timing spectrum."""
    rng = np.random.default_rng(11)
    f_ref, width, current, density = 250e6, 40e-12, 40e-6, 1e-22
    steps, cycles = 8, 2 ** 16
    dt = width / steps
    charge = rng.normal(0.0, math.sqrt(density / (2 * dt)), size=(cycles, steps)).sum(axis=1) * dt
    timing = charge / current
    offsets = np.array([2e6, 10e6, 50e6])
    measured = pn.sampled_spectrum(timing, f_ref, offsets, segment=2048)
    predicted = pn.pump_timing(density, 0.0, width, current, f_ref)
    assert measured == pytest.approx(np.full(3, predicted), rel=0.15)


def test_sampled_spectrum_of_white_samples():
    rng = np.random.default_rng(3)
    samples = rng.normal(0.0, 2.0, size=2 ** 17)
    offsets = np.array([1e6, 10e6, 100e6])
    density = pn.sampled_spectrum(samples, 250e6, offsets)
    assert density == pytest.approx(np.full(3, 2 * 4.0 / 250e6), rel=0.1)
    with pytest.raises(ValueError):
        pn.sampled_spectrum(samples[:100], 250e6, offsets)


def test_mash_phase_of_a_first_difference():
    """Moduli whose error is the second difference of white e leave (1 - z^-1) e at the divider."""
    rng = np.random.default_rng(5)
    e = rng.uniform(-0.5, 0.5, size=2 ** 17 + 2)
    moduli = 16 + np.diff(e, n=2)
    f_ref = 250e6
    offsets = np.array([5e6, 30e6, 100e6])
    density = pn.mash_phase(moduli, np.full(moduli.size, 16.0), f_ref, offsets)
    closed = (2 * np.pi) ** 2 * 2 / (12 * f_ref) * (2 * np.sin(np.pi * offsets / f_ref)) ** 2
    assert density == pytest.approx(closed, rel=0.15)


# Driven edges: the reference buffer and the PFD

F_REF = 250e6
TAU = np.linspace(0.0, 40e-12, 161)


def edge_sensitivity():
    """A sensitivity of both signs (s/C) that is zero at both ends of the edge."""
    bump = np.exp(-((TAU - 25e-12) / 5e-12) ** 2)
    dip = np.exp(-((TAU - 12e-12) / 4e-12) ** 2)
    return 2e4 * bump - 0.8e4 * dip


def test_edge_white_variance_against_a_sampled_edge_train():
    """White current into a node of known sensitivity, one edge a period, gives the predicted spectrum."""
    rng = np.random.default_rng(13)
    h = edge_sensitivity()
    white = 1e-23 * (1.0 + 3.0 * TAU / TAU[-1])
    step = TAU[1] - TAU[0]
    edges = 2 ** 15
    shifts = np.empty(edges)
    for start in range(0, edges, 4096):
        current = rng.normal(0.0, 1.0, size=(4096, TAU.size)) * np.sqrt(white / (2 * step))
        shifts[start:start + 4096] = current @ h * step
    variance = pn.edge_white_variance(TAU, h, white)
    assert np.var(shifts) == pytest.approx(variance, rel=0.04)
    offsets = np.array([2e6, 20e6, 100e6])
    measured = pn.sampled_spectrum(shifts, F_REF, offsets, segment=2048)
    assert measured == pytest.approx(np.full(3, pn.sampled_white(variance, F_REF)), rel=0.15)
    assert pn.sampled_white(variance, F_REF) == pytest.approx(2 * variance / F_REF)


def test_edge_flicker_density_against_a_slow_noise():
    """A slow noise scaled over the edge by its bias shifts every edge by its signed weight."""
    rng = np.random.default_rng(17)
    h = edge_sensitivity()
    shape = np.clip(TAU / 20e-12, 0.0, 1.0)
    step = TAU[1] - TAU[0]
    pole, spread = 0.95, 1e-6
    drive = rng.normal(0.0, spread, size=2 ** 16)
    slow = np.empty(drive.size)
    slow[0] = drive[0]
    for index in range(1, drive.size):
        slow[index] = pole * slow[index - 1] + drive[index]
    shifts = slow * float(np.sum(h * shape) * step)
    offsets = np.array([1e6, 5e6, 30e6])
    slow_density = 2 * spread ** 2 / F_REF / np.abs(1 - pole * np.exp(-2j * np.pi * offsets / F_REF)) ** 2
    flicker = shape[:, None] ** 2 * slow_density[None, :]
    predicted = pn.edge_flicker_density(TAU, h, flicker)
    measured = pn.sampled_spectrum(shifts, F_REF, offsets, segment=4096)
    assert measured == pytest.approx(predicted, rel=0.15)
    unsigned = np.trapezoid(np.abs(h) * shape, TAU) ** 2 * slow_density
    assert np.all(predicted < 0.7 * unsigned)


def test_edge_flicker_density_cancels_opposite_halves_and_scales_by_offset():
    h = 1e4 * np.sign(20e-12 - TAU)
    even = np.ones((TAU.size, 2)) * np.array([1e-22, 4e-22])
    assert pn.edge_flicker_density(TAU, h, even) == pytest.approx([0.0, 0.0], abs=1e-40)
    one_sided = np.where(TAU[:, None] < 20e-12, even, 0.0)
    expected = (1e4 * 20e-12 * np.sqrt(np.array([1e-22, 4e-22]))) ** 2
    assert pn.edge_flicker_density(TAU, h, one_sided) == pytest.approx(expected, rel=0.02)


def test_edge_noise_refuses_missing_and_garbled_inputs():
    h = edge_sensitivity()
    white = np.full(TAU.size, 1e-23)
    flicker = np.full((TAU.size, 3), 1e-22)
    for arguments in ((None, h, white), (TAU, None, white), (TAU, h, None), (TAU[::-1], h, white),
                      (TAU, h[:-1], white), (TAU, h, -white), (TAU, np.where(TAU > 1e-11, np.nan, h), white)):
        with pytest.raises(ValueError):
            pn.edge_white_variance(*arguments)
    for arguments in ((TAU, h, None), (TAU, h, flicker[:-1]), (TAU, h, flicker[:, 0]), (TAU, h, -flicker),
                      (TAU, h, np.full_like(flicker, np.nan)), (TAU, "garbled", flicker)):
        with pytest.raises(ValueError):
            pn.edge_flicker_density(*arguments)
    for variance, f_sample in ((None, F_REF), (-1e-26, F_REF), (1e-26, 0.0), (float("nan"), F_REF)):
        with pytest.raises(ValueError):
            pn.sampled_white(variance, f_sample)


# Accumulated jitter of an edge train

LAGS = np.arange(1, 101)


def walk_edges(rng, cycles, step_rms, edge_rms, period=PERIOD):
    """Edges of a ring whose timing walks by step_rms a cycle, read with white error edge_rms."""
    walk = np.cumsum(rng.normal(0.0, step_rms, cycles + 1))
    return 1e-9 + np.arange(cycles + 1) * period + walk + rng.normal(0.0, edge_rms, cycles + 1)


def test_accumulated_variance_of_a_random_walk_gives_its_diffusion():
    rng = np.random.default_rng(21)
    edges = walk_edges(rng, 20000, 40e-15, 30e-15)
    variance = pn.accumulated_variance(edges, LAGS)
    assert variance[0] == pytest.approx(40e-15 ** 2 + 2 * 30e-15 ** 2, rel=0.05)
    slope, intercept = pn.diffusion_slope(LAGS, variance)
    assert slope == pytest.approx(40e-15 ** 2, rel=0.15)
    assert intercept == pytest.approx(2 * 30e-15 ** 2, rel=0.2)


def test_diffusion_slope_follows_unequal_walks_in_either_order():
    rng = np.random.default_rng(22)
    quiet = walk_edges(rng, 10000, 20e-15, 0.0)
    loud = walk_edges(rng, 10000, 40e-15, 0.0)
    quiet_slope = pn.diffusion_slope(LAGS, pn.accumulated_variance(quiet, LAGS))[0]
    loud_slope = pn.diffusion_slope(LAGS, pn.accumulated_variance(loud, LAGS))[0]
    assert loud_slope / quiet_slope == pytest.approx(4.0, rel=0.25)

    # Join the two walks end to end both ways: the slope is their mean
    for first, second in ((quiet, loud), (loud, quiet)):
        joined = np.concatenate([first, first[-1] + np.cumsum(np.diff(second))])
        slope = pn.diffusion_slope(LAGS, pn.accumulated_variance(joined, LAGS))[0]
        assert slope == pytest.approx(0.5 * (20e-15 ** 2 + 40e-15 ** 2), rel=0.15)


def test_accumulated_variance_refuses_garbled_input():
    edges = walk_edges(np.random.default_rng(23), 1000, 40e-15, 0.0)
    bad = edges.copy()
    bad[10] = np.nan
    for wrong, lags in ((bad, LAGS), (edges[::-1], LAGS), (edges, [0, 1, 2]), (edges, [1.5, 2]),
                        (edges, [1, 300]), (edges[:3], [1]), (None, LAGS)):
        with pytest.raises(ValueError):
            pn.accumulated_variance(wrong, lags)
    variance = pn.accumulated_variance(edges, LAGS)
    for lags, values in ((LAGS[:-1], variance), (LAGS, -variance), (np.ones(100), variance),
                         (LAGS[:2], variance[:2]), (LAGS, np.where(LAGS == 5, np.inf, variance))):
        with pytest.raises(ValueError):
            pn.diffusion_slope(lags, values)


def test_held_samples_give_the_low_frequency_density():
    assert pn.held_sample_sigma(2e-22, 1e-12) == pytest.approx(1e-5)
    hold, density, points = 1.25e-12, 3e-22, 8
    rng = np.random.default_rng(24)
    samples = rng.normal(0.0, pn.held_sample_sigma(density, hold), 2 ** 16)
    current = np.repeat(samples, points)
    offsets = np.array([20e9, 50e9, 100e9])
    measured = pn.sampled_spectrum(current, points / hold, offsets, segment=8192)
    # Holding shapes the density by sinc^2(f hold), 5 % at the top offset
    assert measured == pytest.approx(density * np.sinc(offsets * hold) ** 2, rel=0.1)
    with pytest.raises(ValueError):
        pn.held_sample_sigma(-1e-22, hold)
    with pytest.raises(ValueError):
        pn.held_sample_sigma(1e-22, 0.0)


def test_cycle_variance_against_edges_of_a_simulated_ring():
    """White cyclostationary current through an ISF moves the edges as cycle_variance predicts."""
    rng = np.random.default_rng(25)
    steps, cycles = 40, 20000
    dt = PERIOD / steps
    grid = pn.uniform_phases(steps)
    h = 4e12 * (0.3 + np.sin(2 * np.pi * grid))
    white = 3e-22 * (1.0 + np.cos(2 * np.pi * grid + 0.5)) ** 2
    current = rng.normal(0.0, 1.0, (cycles, steps)) * np.sqrt(white / (2 * dt))
    phase = np.concatenate([[0.0], np.cumsum(np.sum(current * h * dt, axis=1))])
    # A phase advance brings the edge earlier
    edges = 1e-9 + np.arange(cycles + 1) * PERIOD - phase / (2 * np.pi / PERIOD)
    slope, _ = pn.diffusion_slope(LAGS, pn.accumulated_variance(edges, LAGS))
    coefficient = pn.white_cyclostationary(h, white)
    assert slope == pytest.approx(pn.cycle_variance(coefficient, PERIOD), rel=0.12)
    assert pn.cycle_variance(9200.0, PERIOD) == pytest.approx(9200.0 * PERIOD ** 3 / (8 * np.pi ** 2))
    with pytest.raises(ValueError):
        pn.cycle_variance(-1.0, PERIOD)


def test_density_at_offset_reads_later_phases():
    white = np.array([1.0, 4.0, 9.0, 16.0])
    assert pn.density_at_offset(white, 0.0) == pytest.approx(white)
    assert pn.density_at_offset(white, 0.25) == pytest.approx(np.roll(white, -1))
    assert pn.density_at_offset(white, -0.25) == pytest.approx(np.roll(white, 1))
    assert pn.density_at_offset(white, 1.0) == pytest.approx(white)
    assert pn.density_at_offset(white, 0.125)[0] == pytest.approx(((1.0 + 2.0) / 2) ** 2)
    with pytest.raises(ValueError):
        pn.density_at_offset(-white, 0.1)
