"""Power-up fit and measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from sdpll import powerup

ROOT = Path(__file__).resolve().parent.parent
RING = (ROOT / "circuits" / "ring.sp").read_text()
MA = 1e-3


def law_points(i0, v0, alpha, volts):
    volts = np.asarray(volts, dtype=float)
    return volts, i0 * (volts / v0) ** alpha


# Power-law fit

def test_fit_recovers_a_known_law():
    print("a law of 2.5 mA at 0.35 V and alpha 1.7, from five points")
    volts, amps = law_points(2.5 * MA, 0.35, 1.7, [0.30, 0.32, 0.35, 0.37, 0.40])
    law, residuals = powerup.fit_power_law(volts, amps, v0=0.35)
    assert law.i0 == pytest.approx(2.5 * MA, rel=1e-9)
    assert law.alpha == pytest.approx(1.7, rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9
    assert (law.low, law.high) == (0.30, 0.40)


def test_fit_with_its_own_reference_voltage_passes_through_the_points():
    print("the default reference voltage still gives the same law")
    volts, amps = law_points(1.6 * MA, 0.31, 3.9, [0.305, 0.31, 0.315, 0.32])
    law, _ = powerup.fit_power_law(volts, amps)
    assert law.alpha == pytest.approx(3.9, rel=1e-9)
    assert law.current(0.31) == pytest.approx(1.6 * MA, rel=1e-9)
    assert law.current(0.155) == pytest.approx(1.6 * MA * 0.5 ** 3.9, rel=1e-9)


def test_law_falls_to_zero_at_and_below_zero_volts():
    law = powerup.PowerLaw(2 * MA, 0.35, 2.0, 0.3, 0.4)
    assert law.current(0.0) == 0.0
    assert law.current(-0.05) == 0.0
    assert law.current(0.70) == pytest.approx(8 * MA)
    assert "max(v(load),0)" in law.expression("load")


def test_points_off_any_power_law_raise():
    print("one point 3 % off a law, and a current that dips, must not fit within 1 %")
    volts, amps = law_points(2 * MA, 0.35, 2.0, [0.30, 0.33, 0.36, 0.39, 0.42])
    bumped = amps.copy()
    bumped[2] *= 1.03
    with pytest.raises(powerup.MeasurementError, match="misses"):
        powerup.fit_power_law(volts, bumped)
    dipped = np.array([2.0, 1.0, 2.0, 4.0]) * MA
    with pytest.raises(powerup.MeasurementError):
        powerup.fit_power_law([0.30, 0.32, 0.34, 0.36], dipped)


def test_falling_current_raises():
    volts, amps = law_points(2 * MA, 0.35, -1.0, [0.30, 0.33, 0.36])
    with pytest.raises(powerup.MeasurementError, match="falls"):
        powerup.fit_power_law(volts, amps)


@pytest.mark.parametrize("volts, amps", [
    ([0.30, 0.33], [1 * MA, 1.2 * MA]),
    ([0.30, 0.33, 0.36], [1 * MA, 1.2 * MA]),
    ([0.30, float("nan"), 0.36], [1 * MA, 1.2 * MA, 1.4 * MA]),
    ([0.30, 0.33, 0.36], [1 * MA, float("inf"), 1.4 * MA]),
    ([0.30, 0.33, 0.36], [1 * MA, -1.2 * MA, 1.4 * MA]),
    ([0.33, 0.33, 0.33], [1 * MA, 1.2 * MA, 1.4 * MA]),
])
def test_missing_or_garbled_points_raise(volts, amps):
    with pytest.raises(powerup.MeasurementError):
        powerup.fit_power_law(volts, amps)


# Whole-period means

def ripple(mean, amplitude, hertz, duration=20e-9, step=1e-12, phase=0.3):
    time_s = np.arange(0.0, duration, step)
    return time_s, mean + amplitude * np.sin(2 * np.pi * hertz * time_s + phase)


def test_period_means_of_a_rippled_current():
    print("3 mA with 1 mA of ripple at 2.5 GHz over a span that is not whole periods")
    time_s, current = ripple(3 * MA, 1 * MA, 2.5e9)
    _, edge_wave = ripple(0.35, 0.35, 2.5e9, phase=1.1)
    means, hertz = powerup.period_means(time_s, edge_wave, 0.35, 2.13e-9, 9.71e-9, {"i": current})
    assert means["i"] == pytest.approx(3 * MA, rel=1e-4)
    assert hertz == pytest.approx(2.5e9, rel=1e-6)


def test_period_means_keep_the_sign():
    time_s, current = ripple(-2 * MA, 0.5 * MA, 4e9)
    _, edge_wave = ripple(0.35, 0.35, 4e9)
    means, _ = powerup.period_means(time_s, edge_wave, 0.35, 1e-9, 5e-9, {"i": current})
    assert means["i"] == pytest.approx(-2 * MA, rel=1e-4)


def test_period_means_need_whole_periods():
    time_s, current = ripple(3 * MA, 1 * MA, 2.5e9)
    _, edge_wave = ripple(0.35, 0.35, 2.5e9)
    with pytest.raises(powerup.MeasurementError, match="whole periods"):
        powerup.period_means(time_s, edge_wave, 0.35, 1e-9, 2.2e-9, {"i": current})
    with pytest.raises(powerup.MeasurementError, match="whole periods"):
        powerup.period_means(time_s, np.full_like(time_s, 0.2), 0.35, 1e-9, 9e-9, {"i": current})


def test_period_means_reject_garbled_records():
    time_s, current = ripple(3 * MA, 1 * MA, 2.5e9)
    _, edge_wave = ripple(0.35, 0.35, 2.5e9)
    holed = current.copy()
    holed[5000] = math.nan
    with pytest.raises(powerup.MeasurementError, match="non-finite"):
        powerup.period_means(time_s, edge_wave, 0.35, 1e-9, 9e-9, {"i": holed})
    with pytest.raises(powerup.MeasurementError):
        powerup.period_means(time_s, edge_wave, 0.35, 1e-9, 9e-9, {"i": current[:-10]})


def test_interval_mean_outside_the_record_raises():
    with pytest.raises(powerup.MeasurementError):
        powerup.interval_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5)


# Settling figures

def approach(final=2 * MA, start=0.1, tau=0.3e-6, duration=3e-6, step=1e-9):
    """A current that starts start below final and closes in on it with time constant tau."""
    time_s = np.arange(0.0, duration, step)
    return time_s, final * (1 - start * np.exp(-time_s / tau))


def test_distance_at_the_end_of_preset():
    print("10 % short at 0 s with a 0.3 us time constant, read at 1 us")
    time_s, current = approach()
    expected = 10 * math.exp(-1 / 0.3)
    assert powerup.distance_pct(time_s, current, 1e-6, 2 * MA) == pytest.approx(expected, rel=1e-4)
    assert powerup.distance_pct(time_s, current, 1e-6, 2 * MA, signed=True) == pytest.approx(-expected, rel=1e-4)
    assert powerup.distance_pct(time_s, -current, 1e-6, -2 * MA, signed=True) == pytest.approx(expected, rel=1e-4)


def test_entry_times_into_one_and_half_percent():
    time_s, current = approach()
    assert powerup.entry_time(time_s, current, 2 * MA, 1.0) == pytest.approx(0.3e-6 * math.log(10), rel=1e-4)
    assert powerup.entry_time(time_s, current, 2 * MA, 0.5) == pytest.approx(0.3e-6 * math.log(20), rel=1e-4)


def test_entry_time_is_none_when_the_record_ends_outside():
    time_s, current = approach(tau=3e-6)
    assert powerup.entry_time(time_s, current, 2 * MA, 0.5) is None


def test_settling_figures_reject_garbled_records():
    time_s, current = approach()
    holed = current.copy()
    holed[100] = math.inf
    for call in (lambda: powerup.distance_pct(time_s, holed, 1e-6, 2 * MA),
                 lambda: powerup.distance_pct(time_s, current, 1e-6, 0.0),
                 lambda: powerup.distance_pct(time_s, current, 4e-6, 2 * MA),
                 lambda: powerup.distance_pct(time_s[::-1], current, 1e-6, 2 * MA),
                 lambda: powerup.entry_time(time_s, current[:-1], 2 * MA, 0.5),
                 lambda: powerup.entry_time(time_s, holed, 2 * MA, 0.5)):
        with pytest.raises(powerup.MeasurementError):
            call()


# Worst band

@pytest.mark.parametrize("figures, expected", [
    ({0: 0.31, 15: 0.72}, (15, 0.72)),
    ({15: 0.72, 0: 0.31}, (15, 0.72)),
    ({0: 0.72, 15: 0.31}, (0, 0.72)),
    ({15: 0.31, 0: 0.72}, (0, 0.72)),
])
def test_worst_band_in_either_order(figures, expected):
    assert powerup.worst_band(figures) == expected


@pytest.mark.parametrize("figures", [{}, {0: math.nan, 15: 0.3}, {0: 0.2, 15: -0.3}, {0: None}])
def test_worst_band_rejects_garbled_figures(figures):
    with pytest.raises(powerup.MeasurementError):
        powerup.worst_band(figures)


# Decks

def test_preset_ends_after_the_sequencer_count():
    cycles, end = powerup.preset_end()
    assert cycles == 640
    assert end == pytest.approx(100e-9 + 640 * 4e-9)


def test_probe_ring_moves_exactly_the_five_stage_sources():
    lines = powerup.probe_ring(RING)
    assert lines[0].split()[-3:] == ["vdd", "vss", "load"]
    moved = [line for line in lines if line.split()[:1] and line.split()[0].startswith("Nstage")
             and line.split()[3] == "load"]
    assert [line.split()[0] for line in moved] == [f"Nstage{stage}p" for stage in range(1, 6)]
    assert not any("iband" in line.split() for line in lines if line.startswith("Nstage"))
    assert len(lines) == len(powerup.ring_lines(RING))


def test_feeder_ring_keeps_the_branches_prop_and_rail_capacitance():
    lines = powerup.feeder_ring(RING)
    names = [line.split()[0] for line in lines[1:-1]]
    assert "Nprop" in names and "Crail" in names
    assert sum(name.startswith("Nsource") for name in names) == 32
    assert not any(name.startswith(("Nstage", "Cst", "Nrestore", "Ccpl")) for name in names)


def test_garbled_rings_raise():
    missing = "\n".join(line for line in RING.splitlines() if not line.startswith("Nstage3p"))
    with pytest.raises(powerup.MeasurementError, match="4 stage devices"):
        powerup.probe_ring(missing)
    no_prop = "\n".join(line for line in RING.splitlines() if not line.startswith("Nprop"))
    with pytest.raises(powerup.MeasurementError, match="Nprop"):
        powerup.feeder_ring(no_prop)
    with pytest.raises(powerup.MeasurementError, match="no ring"):
        powerup.feeder_ring(RING.replace(".subckt ring ", ".subckt rung "))


def test_track_against_settled_over_spans_and_whole_periods():
    print("2 % short with ripple, read over 3 ns spans with and without whole periods")
    time_s, ripple_wave = ripple(0.0, 0.2 * MA, 2.5e9)
    current = 1.96 * MA + ripple_wave
    _, edge_wave = ripple(0.35, 0.35, 2.5e9, phase=0.7)
    plain = powerup.track_pct(time_s, np.full_like(time_s, 1.96 * MA), 2 * MA, (5e-9, 15e-9), 3e-9)
    periods = powerup.track_pct(time_s, current, 2 * MA, (5e-9, 15e-9), 3e-9, edge_wave, 0.35)
    assert plain == pytest.approx([-2.0, -2.0], rel=1e-9)
    assert periods == pytest.approx([-2.0, -2.0], rel=1e-3)
    with pytest.raises(powerup.MeasurementError):
        powerup.track_pct(time_s, current, 2 * MA, (2e-9,), 3e-9)
    with pytest.raises(powerup.MeasurementError):
        powerup.track_pct(time_s, current, math.nan, (5e-9,), 3e-9)
