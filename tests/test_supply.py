"""Supply step measurements"""

import sys
from types import SimpleNamespace

import numpy as np
import pytest

from sdpll import model, supply
from test_model import KSTEP, synthetic_fit

MHZ = 1e6
US = 1e-6


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# Worst settled codes

def test_settled_targets_half_way_to_either_neighbour():
    low, high = supply.settled_targets({4: 3.85e9, 5: 4.07e9, 6: 4.28e9}, 5)
    assert low == pytest.approx(3.96e9)
    assert high == pytest.approx(4.175e9)


def test_settled_targets_take_the_one_neighbour_either_side():
    assert supply.settled_targets({0: 3.0e9, 1: 3.2e9}, 0) == (pytest.approx(2.9e9), pytest.approx(3.1e9))
    assert supply.settled_targets({0: 3.0e9, 1: 3.2e9}, 1) == (pytest.approx(3.1e9), pytest.approx(3.3e9))


def test_settled_targets_reject_garbled_tables():
    for table, band in (({4: 3.85e9, 5: 3.8e9, 6: 4.28e9}, 5), ({4: 3.85e9, 6: 4.28e9}, 5),
                        ({5: 4.07e9}, 5), ({4: float("nan"), 5: 4.07e9}, 5), ({4: -1.0, 5: 4.07e9}, 5)):
        with pytest.raises(supply.SupplyError):
            supply.settled_targets(table, band)


def test_event_codes_from_the_threshold_share():
    # The synthetic branch is half on at its 0.35 V threshold
    low, high = supply.event_codes(synthetic_fit().cells)
    assert (low, high) == (pytest.approx(2.5), pytest.approx(29.5))


def test_shifted_fit_puts_the_target_at_its_code():
    fit = synthetic_fit()
    shifted = supply.shifted_fit(fit, fit.ring.code_frequency(6.0))
    assert shifted.ring.code_frequency(6.0) == pytest.approx(supply.TARGET_HZ)
    assert shifted.ring.kstep(6.0) == pytest.approx(fit.ring.kstep(6.0))
    assert shifted.ring.kprop() == pytest.approx(fit.ring.kprop())
    assert fit.ring.code_frequency(16.0) == pytest.approx(supply.TARGET_HZ)


# Drifts from the ring runs

def fake_drift_run(gains):
    """A drift_run whose ring moves by gains[run][code] Hz a volt of supply away from the corner's."""
    def run(corner, stem, band, segments):
        kind = "fast" if stem == "fast" else "settled"
        results = []
        for segment in segments:
            code = "low" if np.count_nonzero(segment.levels < corner.vdd) < 16 else "high"
            base = 3.96e9 if code == "low" else 4.17e9
            results.append((base + gains[kind][code] * (segment.supply - corner.vdd), 0.37))
        return results
    return run


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_ring_drifts_map_each_segment_to_its_code_and_step(monkeypatch, order):
    gains = {"fast": {"low": 1e9 * order[0], "high": 1e9 * order[1]},
             "settled": {"low": 1.7e9 * order[1], "high": 1.7e9 * order[0]}}
    monkeypatch.setattr(supply, "drift_run", fake_drift_run(gains))
    corner = SimpleNamespace(vdd=0.7)
    fit = synthetic_fit()
    levels = (model.settled_levels(fit, fit.ring.code_frequency(6.3)),
              model.settled_levels(fit, fit.ring.code_frequency(25.6)))
    drifts = supply.ring_drifts(corner, 5, levels, workers=1)
    for code in ("low", "high"):
        for sign in (1, -1):
            assert drifts[code].fast_hz[sign] == pytest.approx(sign * supply.STEP * gains["fast"][code])
            assert drifts[code].settled_hz[sign] == pytest.approx(sign * supply.STEP * gains["settled"][code])
    assert drifts["low"].base_hz == pytest.approx(3.96e9)
    assert drifts["high"].base_hz == pytest.approx(4.17e9)


def test_drift_bench_sets_levels_supplies_and_prop_divider(monkeypatch):
    hints = []
    monkeypatch.setattr(supply.fitting, "ring_nodeset",
                        lambda corner, band, workdir: hints.append(band) or ".nodeset v(xbias.mf)=0.29")
    ports = {"bias": ["band0", "band1", "band2", "band3", "preset", "iband", "vcell", "icp1", "icp2", "vdd", "vss"],
             "ring": [f"b{k}" for k in range(1, 33)] + ["prop", "iband", "vcell", "out", "vdd", "vss"]}
    corner = SimpleNamespace(vdd=0.7)
    levels = np.concatenate((np.zeros(7), [0.41], np.full(24, 0.7)))
    segments = [supply.Segment(0.7, levels, supply.SETTLE), supply.Segment(0.735, levels, supply.SUPPLY_SETTLE)]
    starts = supply.segment_starts(segments)
    text = "\n".join(supply.drift_bench(corner, ports, 5, segments, starts))
    assert f"{starts[1]:.6g} 0.7 {starts[1] + supply.FAST_EDGE:.6g} 0.735" in text
    assert "Vb8 bsrc8 0 PWL(0 0.7 5e-09 0.7 5.015e-09 0.41)" in text
    assert "Vb1 bsrc1 0 PWL(0 0.7 5e-09 0.7 5.015e-09 0)" in text
    assert "Vb9 bsrc9 0 PWL(0 0.7)" in text
    assert "Vband0 bandsrc0 0 0.7" in text and "Vband1 bandsrc1 0 0.0" in text
    assert "R1 vdd prop" in text and "R2 prop 0" in text
    assert ".nodeset v(xbias.mf)=0.29" in text and hints == [5]


# Bias response

def rail_current(tau=64 * US, slow=25e-6, fast=0.5e-6, settled_error=0.0):
    """Rail current of the bias through a supply edge at EDGE_AT, with the fast part done at the edge's end."""
    time = np.concatenate((np.linspace(0.0, 0.3 * US, 61), np.arange(0.5 * US, 400.3 * US, 0.5 * US)))
    after = np.clip(time - supply.EDGE_AT, 0.0, None)
    ramp = np.clip(after / supply.SUPPLY_EDGE, 0.0, 1.0)
    current = 2.6e-3 + fast * ramp + slow * (1 - np.exp(-after / tau))
    return time, current, 2.6e-3 + fast + slow * (1 + settled_error)


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_response_known_answer(sign):
    time, current, settled = rail_current(slow=sign * 25e-6, fast=sign * 0.5e-6)
    response = supply.slow_response(time, current, settled)
    start = supply.SUPPLY_EDGE + supply.FAST_DELAY
    expected = 1 - np.exp(-(response.time - start) / (64 * US))
    report("share at 64 us", np.interp(64 * US, response.time, response.share))
    assert response.tau == pytest.approx(64 * US, rel=0.01)
    assert np.max(np.abs(response.share - expected)) < 0.005
    assert response.share[0] == 0.0
    assert response.fast_share == pytest.approx((0.5 + 25 * (1 - np.exp(-0.2 / 64))) / 25.5, rel=0.01)


def test_slow_response_catches_a_doubled_time_constant():
    response = supply.slow_response(*rail_current(tau=32 * US))
    assert response.tau == pytest.approx(32 * US, rel=0.01)
    assert np.interp(64 * US, response.time, response.share) == pytest.approx(1 - np.exp(-(63.8 / 32)), abs=0.005)


def test_slow_response_rejects_an_unsettled_or_garbled_run():
    with pytest.raises(supply.SupplyError, match="ends at"):
        supply.slow_response(*rail_current(tau=400 * US))
    with pytest.raises(supply.SupplyError, match="ends at"):
        supply.slow_response(*rail_current(settled_error=0.1))
    time, current, settled = rail_current()
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(supply.SupplyError):
        supply.slow_response(time, broken, settled)
    with pytest.raises(supply.SupplyError):
        supply.slow_response(time[time > supply.EDGE_AT + 1e-9], current[time > supply.EDGE_AT + 1e-9], settled)
    with pytest.raises(supply.SupplyError):
        supply.slow_response(time, current[:-1], settled)
    with pytest.raises(supply.SupplyError):
        supply.slow_response(time, current, float("nan"))


def test_slow_response_without_a_slow_part_arrives_at_once():
    response = supply.slow_response(*rail_current(slow=0.0))
    assert np.all(response.share == 1.0)
    assert response.fast_share == pytest.approx(1.0)


# Frequency offset of a step

def exponential_response(tau=64 * US):
    start = supply.SUPPLY_EDGE + supply.FAST_DELAY
    time = start + np.arange(0.0, 400 * US, 0.5 * US)
    return supply.Response(time, 1 - np.exp(-(time - start) / tau), tau, 0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_offset_follows_the_edge_then_the_response_then_its_tangent(sign):
    start = 5 * US
    offset, end = supply.step_offset(sign * 30 * MHZ, sign * 60 * MHZ, exponential_response(), start)
    share = lambda t: 1 - np.exp(-(t - 0.2 * US) / (64 * US))  # noqa: E731
    assert offset.at(start - 1 * US) == 0.0
    assert offset.at(start + 50e-9) == pytest.approx(sign * 15 * MHZ)
    assert offset.at(start + 150e-9) == pytest.approx(sign * 30 * MHZ)
    assert offset.at(start + 6 * US) == pytest.approx(sign * (30 + 30 * share(6 * US)) * MHZ, rel=1e-3)

    # The straight line at the slope near FOLLOW reaches the settled drift about one time constant later
    report("tangent end (us)", (end - start) / US)
    assert end - start == pytest.approx(supply.FOLLOW + 64 * US, rel=0.03)
    assert offset.at(end) == pytest.approx(sign * 60 * MHZ)
    assert offset.at(end + 100 * US) == pytest.approx(sign * 60 * MHZ)
    middle = start + supply.FOLLOW + 20 * US
    assert abs(offset.at(middle)) > abs(sign * (30 + 30 * share(middle - start)) * MHZ)


def test_step_offset_of_a_settled_response_holds_the_settled_drift():
    offset, end = supply.step_offset(30 * MHZ, 60 * MHZ, exponential_response(tau=1 * US), 0.0)
    assert end == pytest.approx(supply.FOLLOW + supply.SUPPLY_EDGE)
    assert offset.at(supply.FOLLOW + 1 * US) == pytest.approx(60 * MHZ)


def test_step_offset_rejects_garbled_input():
    with pytest.raises(supply.SupplyError):
        supply.step_offset(float("nan"), 60 * MHZ, exponential_response(), 0.0)
    short = exponential_response()
    short = supply.Response(short.time[:10], short.share[:10], short.tau, short.fast_share)
    with pytest.raises(supply.SupplyError):
        supply.step_offset(30 * MHZ, 60 * MHZ, short, 0.0)
    falling = exponential_response()
    falling = supply.Response(falling.time, 0.5 - 0.5 * falling.share, falling.tau, falling.fast_share)
    with pytest.raises(supply.SupplyError):
        supply.step_offset(30 * MHZ, 60 * MHZ, falling, 0.0)


# Array events and lock

def thermometer(codes):
    return np.array([[1 if k < code else 0 for k in range(32)] for code in codes], dtype=np.int8)


def test_array_events_count_four_samples_in_a_row():
    assert supply.array_events(thermometer([8] * 10)) == 0
    assert supply.array_events(thermometer([8, 2, 2, 2, 8, 8])) == 0
    assert supply.array_events(thermometer([8, 2, 2, 2, 2, 8])) == 1
    assert supply.array_events(thermometer([8] + [2] * 9 + [8])) == 1
    assert supply.array_events(thermometer([2] * 4 + [8] + [2] * 4)) == 2
    assert supply.array_events(thermometer([30] * 4)) == 1
    assert supply.array_events(thermometer([29] * 4)) == 0


def test_array_events_count_both_tests_in_either_order():
    assert supply.array_events(thermometer([2] * 4 + [16] + [31] * 4)) == 2
    assert supply.array_events(thermometer([31] * 4 + [16] + [2] * 4)) == 2
    assert supply.array_events(thermometer([2] * 4 + [16] + [31] * 3)) == 1
    assert supply.array_events(thermometer([31] * 3 + [16] + [2] * 4)) == 1


def test_array_events_reject_a_garbled_thermometer():
    with pytest.raises(supply.SupplyError):
        supply.array_events(np.ones((4, 31)))
    with pytest.raises(supply.SupplyError):
        supply.array_events(np.full((4, 32), 2))
    with pytest.raises(supply.SupplyError):
        supply.array_events(np.ones(32))


def test_lock_check_known_answers():
    ref = 4e-9 * np.arange(641)
    assert supply.lock_check(ref, ref + 30e-12) == (0, False)

    # One fb edge too many is a slip and a window one count over
    extra = np.sort(np.append(ref + 30e-12, 130e-9))
    assert supply.lock_check(ref, extra) == (1, True)

    # An offset that walks past half a period slips without a window missing by 2
    walking = ref + np.linspace(0.0, 2.5e-9, ref.size)
    miss, slipped = supply.lock_check(ref, walking)
    assert slipped and miss <= 1
    assert supply.window_counts(ref, ref[::2] + 30e-12)[0] == 32
    with pytest.raises(supply.SupplyError):
        supply.lock_check(ref[:10], ref[:10])
    with pytest.raises(supply.SupplyError):
        supply.lock_check(ref, ref[::-1])


# Loop runs

def synthetic_steps(fit, settled_low_up, settled_high_down=-30 * MHZ):
    """Worst codes 6 and 26 of the synthetic ring, with two settled drifts chosen and a fast response."""
    targets = {"low": fit.ring.code_frequency(6.0), "high": fit.ring.code_frequency(26.0)}
    drifts = {name: supply.Drift(targets[name], 0.37, {1: 20 * MHZ, -1: -20 * MHZ}, {1: 30 * MHZ, -1: -30 * MHZ})
              for name in targets}
    drifts["low"].settled_hz[1] = settled_low_up
    drifts["high"].settled_hz[-1] = settled_high_down
    response = exponential_response(tau=1 * US)
    responses = {(name, sign): response for name in targets for sign in (1, -1)}
    return supply.Steps(targets, {"low": 6.0, "high": 26.0}, drifts, responses)


def test_run_steps_counts_an_event_only_past_a3(monkeypatch):
    monkeypatch.setattr(supply, "FOLLOW", 3 * US)
    monkeypatch.setattr(supply, "HOLD", 1 * US)
    monkeypatch.setattr(supply, "CHUNK_CYCLES", 250)
    monkeypatch.setattr(supply, "PRE_CYCLES", 200)
    fit = synthetic_fit()

    # The array has 3.5 cells, 43.75 MHz, to a[3] from code 6
    small = supply.run_steps(fit, synthetic_steps(fit, 35 * MHZ))
    large = supply.run_steps(fit, synthetic_steps(fit, 50 * MHZ))
    report("events, room (cells) and offset (ps), small and large", [
        (figures["supply_step_events"], round(figures["supply_step_room_cells"], 3),
         round(figures["supply_step_offset_ps"], 1)) for figures in (small, large)])
    assert small["supply_step_events"] == 0
    assert small["supply_step_room_cells"] == pytest.approx(3.5 - 35 * MHZ / KSTEP, abs=0.1)
    assert large["supply_step_events"] == 1
    assert large["supply_step_room_cells"] < 0
    assert large["supply_step_lock_losses"] == 0
    assert small["supply_step_settled_low_up_mhz"] == pytest.approx(35.0)
    assert small["supply_step_fast_high_down_mhz"] == pytest.approx(-20.0)


def test_run_steps_take_the_least_room_from_either_code(monkeypatch):
    monkeypatch.setattr(supply, "FOLLOW", 3 * US)
    monkeypatch.setattr(supply, "HOLD", 1 * US)
    monkeypatch.setattr(supply, "CHUNK_CYCLES", 250)
    monkeypatch.setattr(supply, "PRE_CYCLES", 200)
    fit = synthetic_fit()

    # a[30] rises at code 29.5, 3.5 cells above code 26, so -35 MHz leaves 0.7 cells there
    figures = supply.run_steps(fit, synthetic_steps(fit, 20 * MHZ, -35 * MHZ))
    report("events and room (cells)", (figures["supply_step_events"], figures["supply_step_room_cells"]))
    assert figures["supply_step_events"] == 0
    assert figures["supply_step_room_cells"] == pytest.approx(3.5 - 35 * MHZ / KSTEP, abs=0.1)


def test_run_steps_count_an_array_that_never_rests(monkeypatch):
    monkeypatch.setattr(supply, "FOLLOW", 3 * US)
    monkeypatch.setattr(supply, "HOLD", 1 * US)
    monkeypatch.setattr(supply, "CHUNK_CYCLES", 250)
    monkeypatch.setattr(supply, "PRE_CYCLES", 200)
    monkeypatch.setattr(supply, "CREEP_CELLS", 0.0)
    monkeypatch.setattr(supply, "MAX_CYCLES", 2000)
    fit = synthetic_fit()
    figures = supply.run_steps(fit, synthetic_steps(fit, 20 * MHZ))
    assert figures["supply_step_restless"] == 4
    assert figures["supply_step_events"] == 4


def test_steps_past_the_supply_range_are_told_apart():
    assert supply.in_range(0.70) and supply.in_range(0.665) and supply.in_range(0.735)
    assert not supply.in_range(0.630) and not supply.in_range(0.770)
