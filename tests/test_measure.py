"""Loop measurement tests"""

import math
import sys

import numpy as np
import pytest

from sdpll import measure

T_REF = 4e-9
F_REF = 250e6
F_OUT = 4e9
PS = 1e-12


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def uneven_time(t_stop, mean_step, seed=1):
    """Time axis with random steps from half to one and a half times mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / mean_step) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_stop]


def even_edges(count, period, start=1e-9):
    return start + period * np.arange(count)


# crossings

def test_crossings_sine():
    frequency = 1e9
    time = uneven_time(5.2e-9, 10 * PS)
    value = np.sin(2 * np.pi * frequency * time)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    report("rises (ns)", rises * 1e9)
    report("falls (ns)", falls * 1e9)

    # Expect rises on whole nanoseconds and falls half a period later
    np.testing.assert_allclose(rises, [1e-9, 2e-9, 3e-9, 4e-9, 5e-9], atol=0.05 * PS)
    np.testing.assert_allclose(falls, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], atol=0.05 * PS)


def test_crossings_level():
    time = uneven_time(1.1e-9, 2 * PS)
    value = np.sin(2 * np.pi * 1e9 * time)
    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")
    np.testing.assert_allclose(rises, [1e-9 / 12, 1e-9 + 1e-9 / 12], atol=0.05 * PS)
    np.testing.assert_allclose(falls, [0.5e-9 - 1e-9 / 12], atol=0.05 * PS)


def test_crossings_sample_on_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.0, "fall"), [3.0])


@pytest.mark.parametrize("time, value, level, edge", [
    ([], [], 0.0, "rise"),
    ([0.0], [1.0], 0.0, "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "both"),
    (None, [0.0, 1.0], 0.5, "rise"),
])
def test_crossings_bad_input(time, value, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, edge)


# offsets

def test_offsets_lag_and_lead():
    ref = even_edges(6, T_REF)
    expected = np.array([10, -20, 30, -5, 0, 45]) * PS
    found = measure.offsets(ref, ref + expected)
    report("offsets (ps)", found / PS)
    np.testing.assert_allclose(found, expected, atol=1e-6 * PS)


def test_offsets_fb_starts_late():
    ref = even_edges(10, T_REF)
    found = measure.offsets(ref, ref[4:] - 100 * PS)
    assert found.size == 6
    np.testing.assert_allclose(found, -100 * PS, atol=1e-6 * PS)


def test_offsets_far_edge_raises():
    ref = even_edges(5, T_REF, start=10e-9)
    fb = np.concatenate(([ref[0] - 3e-9], ref[1:]))
    with pytest.raises(measure.PairingError):
        measure.offsets(ref, fb)


def test_offsets_shared_edge_raises():
    ref = even_edges(5, T_REF)
    fb = np.sort(np.concatenate((ref, [ref[2] + 1e-9])))
    with pytest.raises(measure.PairingError):
        measure.offsets(ref, fb)


def test_offsets_skipped_edge_raises():
    ref = even_edges(5, T_REF)
    with pytest.raises(measure.PairingError):
        measure.offsets(ref, np.delete(ref, 2))


@pytest.mark.parametrize("ref, fb", [
    (even_edges(5, T_REF), []),
    ([], even_edges(5, T_REF)),
    (even_edges(1, T_REF), even_edges(1, T_REF)),
    (even_edges(5, T_REF), [1e-9, np.nan]),
    (even_edges(5, T_REF)[::-1], even_edges(5, T_REF)),
    (even_edges(5, T_REF), even_edges(5, T_REF)[::-1]),
])
def test_offsets_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.offsets(ref, fb)


# offset_drift

@pytest.mark.parametrize("first_ps, step_ps", [(9.0, 1.0), (30.0, -2.5), (-20.0, 1.0)])
def test_offset_drift_known(first_ps, step_ps):
    ref = even_edges(9, T_REF, start=17e-9)
    expected = (first_ps + step_ps * np.arange(9)) * PS
    found = measure.offset_drift(ref, ref + expected)
    report("offset drift", {k: v for k, v in found.items() if k != "offsets"})
    np.testing.assert_allclose(found["offsets"], expected, atol=1e-6 * PS)
    assert found["start"] == pytest.approx(first_ps * PS, abs=1e-6 * PS)
    assert found["end"] == pytest.approx((first_ps + 8 * step_ps) * PS, abs=1e-6 * PS)
    assert found["drift"] == pytest.approx(8 * step_ps * PS, abs=1e-6 * PS)


def test_offset_drift_ignores_edges_outside():
    ref = even_edges(9, T_REF, start=17e-9)
    fb = np.concatenate(([ref[0] - T_REF + 5 * PS], ref + 12 * PS, [ref[-1] + T_REF + 5 * PS]))
    found = measure.offset_drift(ref, fb)
    assert found["offsets"].size == 9
    assert found["drift"] == pytest.approx(0.0, abs=1e-6 * PS)


@pytest.mark.parametrize("drop", [0, 4, 8])
def test_offset_drift_missing_edge_raises(drop):
    ref = even_edges(9, T_REF, start=17e-9)
    with pytest.raises(measure.PairingError):
        measure.offset_drift(ref, np.delete(ref + 10 * PS, drop))


def test_offset_drift_doubled_edge_raises():
    ref = even_edges(9, T_REF, start=17e-9)
    fb = np.sort(np.concatenate((ref[:-1] + 10 * PS, [ref[3] + 1e-9])))
    with pytest.raises(measure.PairingError):
        measure.offset_drift(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    (even_edges(9, T_REF), []),
    (even_edges(1, T_REF), even_edges(1, T_REF)),
    (even_edges(9, T_REF), np.where(np.arange(9) == 3, np.nan, even_edges(9, T_REF))),
    (even_edges(9, T_REF)[::-1], even_edges(9, T_REF)),
    (None, even_edges(9, T_REF)),
])
def test_offset_drift_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.offset_drift(ref, fb)


# div_counts

def vco_edges_for(ref, counts, lead=10 * PS):
    """Evenly spaced VCO edges, counts[i] of them in reference period i."""
    edges = [ref[0] - 2 * lead]
    for index, count in enumerate(counts):
        period = (ref[index + 1] - ref[index]) / count
        edges.extend(ref[index] + lead + period * np.arange(count))
    edges.append(ref[-1] + lead)
    return np.array(edges)


def test_div_counts_one_short():
    ref = even_edges(9, T_REF)
    expected = [16, 16, 16, 15, 16, 16, 16, 16]
    counts = measure.div_counts(vco_edges_for(ref, expected), ref)
    report("div counts", counts)
    np.testing.assert_array_equal(counts, expected)


def test_div_counts_edge_on_reference():
    ref = np.array([0.0, 4.0, 8.0])
    vco = np.arange(0.0, 8.5, 0.25)
    np.testing.assert_array_equal(measure.div_counts(vco, ref), [16, 16])


def test_div_counts_short_record_raises():
    ref = even_edges(9, T_REF)
    vco = vco_edges_for(ref, [16] * 8)
    with pytest.raises(ValueError):
        measure.div_counts(vco[vco < ref[-2]], ref)
    with pytest.raises(ValueError):
        measure.div_counts(vco[vco > ref[1]], ref)


@pytest.mark.parametrize("vco, ref", [
    ([], even_edges(3, T_REF)),
    (np.arange(0, 20e-9, 0.25e-9), []),
    (np.arange(0, 20e-9, 0.25e-9), [1e-9, np.nan, 9e-9]),
    (np.arange(0, 20e-9, 0.25e-9)[::-1], even_edges(3, T_REF)),
])
def test_div_counts_bad_input(vco, ref):
    with pytest.raises(ValueError):
        measure.div_counts(vco, ref)


# locked

def loop_edges(offsets, error_ppm=0.0, tail=3e-9, ratio=16):
    """ref, fb and out edges of a loop with the given fb offsets, one per cycle."""
    ref = even_edges(len(offsets), T_REF)
    fb = ref + np.asarray(offsets)
    out_period = T_REF / ratio / (1 + error_ppm * 1e-6)
    out = np.arange(0.0, ref[-1] + tail, out_period) + 7 * PS
    return ref, fb, out


def test_locked_steady():
    offsets = 10 * PS + 4 * PS * np.resize([1, -1], 40)
    flag, details = measure.locked(*loop_edges(offsets))
    report("locked details", details)

    # Expect the spread from the mean, not the peak-to-peak swing of 8 ps
    assert flag is True
    assert details["offset_spread"] == pytest.approx(4 * PS, abs=1e-4 * PS)
    assert details["offset_mean"] == pytest.approx(10 * PS, abs=1e-4 * PS)
    assert abs(details["freq_error_ppm"]) < 0.1


def test_locked_after_acquisition():
    offsets = np.concatenate((np.linspace(100, 20, 24), np.full(16, 2.0))) * PS
    flag, details = measure.locked(*loop_edges(offsets))
    assert flag is True
    assert details["offset_mean"] == pytest.approx(2 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("error_ppm, expected", [(80, True), (-80, True), (200, False), (-200, False)])
def test_locked_frequency(error_ppm, expected):
    flag, details = measure.locked(*loop_edges(np.zeros(40), error_ppm))
    report(f"{error_ppm} ppm", details["freq_error_ppm"])
    assert flag is expected
    assert details["freq_error_ppm"] == pytest.approx(error_ppm, abs=0.5)


def test_locked_wrong_ratio():
    flag, details = measure.locked(*loop_edges(np.zeros(40)), ratio=8)
    assert flag is False
    assert details["freq_error_ppm"] == pytest.approx(1e6, rel=1e-4)


def test_locked_wandering_offset():
    offsets = np.concatenate((np.zeros(24), np.arange(16) * 1.0)) * PS
    flag, details = measure.locked(*loop_edges(offsets))
    report("wandering details", details)
    assert flag is False
    assert details["offset_spread"] == pytest.approx(7.5 * PS, abs=1e-4 * PS)
    assert abs(details["freq_error_ppm"]) < 0.1


def test_locked_fb_stops():
    ref, fb, out = loop_edges(np.zeros(40))
    flag, details = measure.locked(ref, fb[:30], out)
    report("stopped fb details", details)
    assert flag is False
    assert details["paired"] is False


def test_locked_record_ends_before_last_fb():
    ref, fb, out = loop_edges(np.full(40, 50 * PS), tail=30 * PS)
    flag, details = measure.locked(ref, fb[:-1], out)
    assert flag is True
    assert details["offset_mean"] == pytest.approx(50 * PS, abs=1e-4 * PS)


def test_locked_bad_input():
    ref, fb, out = loop_edges(np.zeros(40))
    for arguments in [(ref, fb, []), (ref, [], out), ([], fb, out),
                      (ref, np.where(fb > 50e-9, np.nan, fb), out),
                      (ref[::-1], fb, out), (ref[:10], fb[:10], out)]:
        with pytest.raises(ValueError):
            measure.locked(*arguments)
    with pytest.raises(ValueError):
        measure.locked(ref, fb, out, window=0)
    with pytest.raises(ValueError):
        measure.locked(ref, fb, out[out < 100e-9])


# spur_dbc

def carrier_with_sidebands(lower_dbc, upper_dbc, periods=24, f_carrier=F_OUT):
    time = uneven_time(periods * T_REF, 2 * PS, seed=3)
    lower = 10 ** (lower_dbc / 20)
    upper = 10 ** (upper_dbc / 20)
    value = (np.cos(2 * np.pi * f_carrier * time)
             + lower * np.cos(2 * np.pi * (f_carrier - F_REF) * time + 0.3)
             + upper * np.cos(2 * np.pi * (f_carrier + F_REF) * time + 1.1))
    return time, value


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-200, -40), (-40, -200)])
def test_spur_single_sideband(lower_dbc, upper_dbc):
    time, value = carrier_with_sidebands(lower_dbc, upper_dbc)
    result = measure.spur_dbc(time, value, F_REF, F_OUT, 16)
    report("spur", result)
    if upper_dbc > lower_dbc:
        assert result["upper_dbc"] == pytest.approx(-40, abs=0.5)
        assert result["lower_dbc"] < -80
    else:
        assert result["lower_dbc"] == pytest.approx(-40, abs=0.5)
        assert result["upper_dbc"] < -80
    assert result["spur_dbc"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-46, -40), (-40, -46)])
def test_spur_larger_sideband(lower_dbc, upper_dbc):
    time, value = carrier_with_sidebands(lower_dbc, upper_dbc)
    result = measure.spur_dbc(time, value, F_REF, F_OUT, 16)
    report("spur", result)
    assert result["lower_dbc"] == pytest.approx(lower_dbc, abs=0.5)
    assert result["upper_dbc"] == pytest.approx(upper_dbc, abs=0.5)
    assert result["spur_dbc"] == pytest.approx(-40, abs=0.5)


def test_spur_phase_modulated_clock():
    # Phase modulation of 0.02 rad peak gives both sidebands at 20 log10(0.01) = -40 dBc
    time = uneven_time(20 * T_REF, 1.5 * PS, seed=5)
    phase = 2 * np.pi * F_OUT * time + 0.02 * np.sin(2 * np.pi * F_REF * time)
    value = 0.35 + 0.35 * np.tanh(4 * np.sin(phase))
    result = measure.spur_dbc(time, value, F_REF, F_OUT, 16)
    report("clock spur", result)
    assert result["lower_dbc"] == pytest.approx(-40, abs=0.5)
    assert result["upper_dbc"] == pytest.approx(-40, abs=0.5)


def test_spur_uses_settled_window():
    time, value = carrier_with_sidebands(-200, -200, periods=40)
    early = time < 16 * T_REF
    value[early] += 0.1 * np.cos(2 * np.pi * (F_OUT + F_REF) * time[early])
    result = measure.spur_dbc(time, value, F_REF, F_OUT, 16)
    assert result["spur_dbc"] < -80


def test_spur_bad_input():
    time, value = carrier_with_sidebands(-40, -40)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, F_OUT, 40)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, F_REF, 4.001e9, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.zeros_like(value), F_REF, F_OUT, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.where(time > 50e-9, np.nan, value), F_REF, F_OUT, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::-1], value, F_REF, F_OUT, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value[:-1], F_REF, F_OUT, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc([], [], F_REF, F_OUT, 16)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::500], value[::500], F_REF, F_OUT, 16)


# edge_spur

def modulated_edges(delay_s, phase=0.0, drift_s=100e-12, count=200, start=1e-9):
    """Rising edges of a 4 GHz clock delayed by delay_s sin(2 pi f_ref t + phase) and a slow drift."""
    grid = start + np.arange(count) / F_OUT
    span = grid[-1] - grid[0]
    drift = drift_s * ((grid - grid[0]) / span) ** 2
    return grid + drift + delay_s * np.sin(2 * np.pi * F_REF * (grid - start) + phase)


def delay_for(dbc):
    return 10 ** (dbc / 20) / (np.pi * F_OUT)


@pytest.mark.parametrize("dbc", [-40.0, -60.0])
def test_edge_spur_known_sideband(dbc):
    edges = modulated_edges(delay_for(dbc))
    result = measure.edge_spur(edges, F_REF, 2e-9, 2e-9 + 8 * T_REF)
    report("edge spur", result)
    assert result["spur_dbc"] == pytest.approx(dbc, abs=0.2)
    assert result["carrier_hz"] == pytest.approx(F_OUT, rel=0.01)


def test_edge_spur_twice_the_delay():
    once = measure.edge_spur(modulated_edges(delay_for(-50)), F_REF, 2e-9, 2e-9 + 8 * T_REF)
    twice = measure.edge_spur(modulated_edges(2 * delay_for(-50)), F_REF, 2e-9, 2e-9 + 8 * T_REF)
    assert twice["spur_dbc"] - once["spur_dbc"] == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_edge_spur_sign(sign):
    # The window starts on a zero of the tone, so the delay is all in the sine term
    edges = modulated_edges(sign * delay_for(-40), phase=-2 * np.pi * F_REF * 1e-9)
    result = measure.edge_spur(edges, F_REF, 2e-9, 2e-9 + 8 * T_REF)
    assert np.sign(result["sine_s"]) == sign
    assert abs(result["sine_s"]) == pytest.approx(delay_for(-40), rel=0.02)
    assert abs(result["cosine_s"]) < 0.05 * delay_for(-40)


def test_edge_spur_clean_clock_under_drift():
    result = measure.edge_spur(modulated_edges(0.0), F_REF, 2e-9, 2e-9 + 8 * T_REF)
    assert result["spur_dbc"] < -100


def test_edge_spur_bad_input():
    edges = modulated_edges(delay_for(-40))
    window = (2e-9, 2e-9 + 8 * T_REF)
    with pytest.raises(ValueError):
        measure.edge_spur(edges[::-1], F_REF, *window)
    with pytest.raises(ValueError):
        measure.edge_spur(np.where(edges > 20e-9, np.nan, edges), F_REF, *window)
    with pytest.raises(ValueError):
        measure.edge_spur(edges, F_REF, 2e-9, 2e-9 + 20 * T_REF)
    with pytest.raises(ValueError):
        measure.edge_spur(edges, F_REF, window[1], window[0])
    with pytest.raises(ValueError):
        measure.edge_spur(edges[::40], F_REF, *window)
    with pytest.raises(ValueError):
        measure.edge_spur(edges, F_REF, 2e-9, 2e-9 + T_REF)
    with pytest.raises(ValueError):
        measure.edge_spur(None, F_REF, *window)


# power_mw

def test_power_dc_sign():
    time = uneven_time(100e-9, 1e-9)
    current = np.full(time.size, -10e-3)
    power = measure.power_mw(time, current, 0.7, 10e-9, 90e-9)
    report("power (mW)", power)
    assert power == pytest.approx(7.0, rel=1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(time, -current, 0.7, 10e-9, 90e-9)


def test_power_time_weighted():
    # Sample sparsely at 1 mA and densely at 21 mA, so a plain sample mean would read near 21 mA
    time = np.concatenate(([0.0, 90e-9], np.linspace(90.001e-9, 100e-9, 500)))
    current = np.where(time <= 90e-9, -1e-3, -21e-3)
    cases = [(0.0, 100e-9, 0.7 * 3.0), (80e-9, 100e-9, 0.7 * 11.0), (0.0, 90e-9, 0.7 * 1.0),
             (45e-9, 95e-9, 0.7 * 3.0)]
    for t_start, t_stop, expected in cases:
        power = measure.power_mw(time, current, 0.7, t_start, t_stop)
        report(f"power {t_start:.0e} to {t_stop:.0e} (mW)", power)
        assert power == pytest.approx(expected, rel=1e-3)


def test_power_bad_input():
    time = np.linspace(0.0, 100e-9, 101)
    current = np.full(time.size, -1e-3)
    for arguments in [(time, current, 0.7, -1e-9, 50e-9), (time, current, 0.7, 50e-9, 101e-9),
                      (time, current, 0.7, 60e-9, 50e-9), (time, current, 0.0, 10e-9, 50e-9),
                      (time, current[:-1], 0.7, 10e-9, 50e-9),
                      (time, np.where(time > 30e-9, np.nan, current), 0.7, 10e-9, 50e-9),
                      (time[::-1], current, 0.7, 10e-9, 50e-9), ([], [], 0.7, 10e-9, 50e-9)]:
        with pytest.raises(ValueError):
            measure.power_mw(*arguments)


# period_change

def edges_from_periods(periods, start=1e-9):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("after_ps, expected_ps", [(3980, -20), (4030, 30)])
def test_period_change(after_ps, expected_ps):
    # The period around the event is 3.9 ns and must be left out
    fb = edges_from_periods(np.array([4000, 4000, 4000, 3900, after_ps, 4000]) * PS)
    t_event = fb[3] + 3.8e-9
    change = measure.period_change(fb, t_event)
    report("period change (ps)", change / PS)
    assert change == pytest.approx(expected_ps * PS, abs=1e-6 * PS)


def test_period_change_event_on_edge():
    fb = edges_from_periods(np.array([4000, 4010, 3990, 3950]) * PS)
    assert measure.period_change(fb, fb[2]) == pytest.approx(-20 * PS, abs=1e-6 * PS)
    assert measure.period_change(fb, fb[1]) == pytest.approx(10 * PS, abs=1e-6 * PS)


def test_period_change_bad_input():
    fb = edges_from_periods(np.full(6, 4e-9))
    for arguments in [(fb, fb[0] + 1e-9), (fb, fb[-1] - 1e-9), (fb, fb[-1]), ([], 1e-9),
                      (np.where(fb > 10e-9, np.nan, fb), 9e-9), (fb[::-1], 9e-9),
                      (fb, np.nan)]:
        with pytest.raises(ValueError):
            measure.period_change(*arguments)


# model_error_pct

def test_model_error_known():
    transistor = np.array([30, -10, 20, -40, 5, 15]) * PS
    assert measure.model_error_pct(transistor, 0.9 * transistor) == pytest.approx(10.0, rel=1e-9)
    assert measure.model_error_pct(0.9 * transistor, transistor) == pytest.approx(100 / 9, rel=1e-9)


def test_model_error_offset():
    transistor = np.array([3.0, -3.0, 3.0, -3.0])
    error = measure.model_error_pct(transistor, transistor + 1.5)
    report("model error (%)", error)
    assert error == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("transistor, model", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([], []),
    ([0.0, 0.0, 0.0], [1.0, 0.0, 1.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, math.inf]),
    (None, [1.0, 2.0]),
])
def test_model_error_bad_input(transistor, model):
    with pytest.raises(ValueError):
        measure.model_error_pct(transistor, model)


# miscounts

def test_miscounts_known():
    moduli = [16, 8, 31, 23, 15]
    assert measure.miscounts(moduli, moduli) == 0
    assert measure.miscounts([16, 8, 23, 23, 15], moduli) == 1
    assert measure.miscounts([16, 16, 15, 15, 15], moduli) == 3


def test_miscounts_catch_half_and_double():
    moduli = [16, 24, 30]
    report("halved", measure.miscounts([8, 12, 15], moduli))
    assert measure.miscounts([8, 12, 15], moduli) == 3
    assert measure.miscounts([32, 24, 30], moduli) == 1


def test_miscounts_swapped_periods():
    assert measure.miscounts([23, 15], [15, 23]) == 2


@pytest.mark.parametrize("counts, moduli", [
    ([16, 16], [16, 16, 16]),
    ([16, 16, 16], [16, 16]),
    ([], []),
    ([16, np.nan], [16, 16]),
    ([16, 15.5], [16, 16]),
    (["16", "x"], [16, 16]),
    (None, [16]),
])
def test_miscounts_bad_input(counts, moduli):
    with pytest.raises(ValueError):
        measure.miscounts(counts, moduli)
