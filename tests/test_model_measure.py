"""Model bench measurement tests"""

import math
import sys

import numpy as np
import pytest

from sdpll import measure

PS = 1e-12


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def square_wave(hertz, duration=3e-9, step=1e-12, high=0.7):
    time = np.arange(0.0, duration, step)
    wave = np.where((time * hertz) % 1.0 < 0.5, high, 0.0)
    kernel = np.ones(15) / 15
    return time, np.convolve(wave, kernel, mode="same")


# ring_frequency

def test_ring_frequency_of_square_wave():
    time, wave = square_wave(4.1e9)
    hertz = measure.ring_frequency(time, wave, 0.2e-9, 2.9e-9, 0.0, 0.7)
    report("4.1 GHz square wave", hertz)
    assert hertz == pytest.approx(4.1e9, rel=1e-3)


def test_ring_frequency_refuses_small_swing_and_stutter():
    time, wave = square_wave(4e9)
    with pytest.raises(ValueError):
        measure.ring_frequency(time, 0.3 + 0.1 * wave, 0.2e-9, 2.9e-9, 0.0, 0.7)
    stutter = wave.copy()
    stutter[(time > 1.05e-9) & (time < 1.4e-9)] = 0.7
    with pytest.raises(ValueError):
        measure.ring_frequency(time, stutter, 0.2e-9, 2.9e-9, 0.0, 0.7)
    with pytest.raises(ValueError):
        measure.ring_frequency(time[:5], wave[:5], 0.0, 1e-9, 0.0, 0.7)


# pulse_widths

def test_pulse_widths_of_known_pulses():
    time = np.linspace(0.0, 4e-9, 40001)
    starts = np.array([0.5e-9, 2.5e-9])
    stops = starts + 1e-9
    wave = np.zeros_like(time)
    wave[(time >= 0.8e-9) & (time < 0.83e-9)] = 0.7
    wave[(time >= 2.8e-9) & (time < 2.81e-9)] = 0.7
    widths = measure.pulse_widths(time, wave, starts, stops, 0.0, 0.7)
    report("30 and 10 ps pulses", widths / PS)
    assert widths == pytest.approx([30 * PS, 10 * PS], abs=0.2 * PS)

    # An active-low pulse reads the same when inverted, and nothing when not
    low = 0.7 - wave
    assert measure.pulse_widths(time, low, starts, stops, 0.0, 0.7, invert=True) == pytest.approx(
        widths, abs=0.2 * PS)
    assert measure.pulse_widths(time, low, starts, stops, 0.0, 0.7)[0] > 900 * PS


def test_pulse_widths_refuse_bad_windows():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, np.zeros(101), [0.5e-9], [0.4e-9], 0.0, 0.7)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, np.zeros(101), [0.5e-9], [1.5e-9], 0.0, 0.7)


# moving_average_frequency

def test_moving_average_of_steady_counts():
    edges = 4e-9 * np.arange(1001)
    counts = np.full(1000, 16)
    times, freqs = measure.moving_average_frequency(edges, counts, 250)
    assert freqs == pytest.approx(np.full(751, 4e9))
    assert times[0] == pytest.approx(0.5e-6)


def test_moving_average_uses_counts_after_each_edge():
    # Cycles of 17 and 15 counts alternate, with the periods that each count makes
    counts = np.array([17, 15] * 200)
    periods = counts / 4e9
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    _, freqs = measure.moving_average_frequency(edges, counts, 3)
    assert freqs == pytest.approx(np.full(freqs.size, 4e9))

    # Counts shifted by one cycle against their edges read off frequency
    _, shifted = measure.moving_average_frequency(edges, np.roll(counts, 1), 3)
    assert np.max(np.abs(shifted - 4e9)) > 1e8


def test_moving_average_refuses_mismatch():
    with pytest.raises(ValueError):
        measure.moving_average_frequency(np.arange(10.0), np.ones(10), 2)
    with pytest.raises(ValueError):
        measure.moving_average_frequency(np.arange(10.0), np.ones(9), 8)


# spread_profile

def profile(delay=3e-6, depth=20e6, top=4e9, period=32e-6):
    times = np.linspace(0.0, period, 801)
    return times, top + measure.triangle(times, period, depth, delay)


def test_spread_profile_of_ideal_triangle():
    times, freqs = profile()
    depth_pct, error_pct, delay, offset = measure.spread_profile(times, freqs, 32e-6, 20e6, 4e9)
    report("ideal triangle: depth, error, delay", (depth_pct, error_pct, delay))
    assert depth_pct == pytest.approx(0.5, rel=1e-3)
    assert error_pct < 0.1
    assert delay == pytest.approx(3e-6, abs=0.05e-6)
    assert offset == pytest.approx(4e9, abs=1e4)


def test_spread_profile_reads_a_bump_as_half_its_height():
    times, freqs = profile()
    freqs[400] += 0.06 * 20e6
    _, error_pct, _, _ = measure.spread_profile(times, freqs, 32e-6, 20e6, 4e9)
    report("6 % bump", error_pct)
    assert error_pct == pytest.approx(3.0, abs=0.1)


def test_spread_profile_catches_depth_and_shape():
    times, freqs = profile(depth=40e6)
    depth_pct, error_pct, _, _ = measure.spread_profile(times, freqs, 32e-6, 20e6, 4e9)
    assert depth_pct == pytest.approx(1.0, rel=1e-3)
    assert error_pct > 40

    # A sine of the same depth departs by about a tenth of the depth
    times, _ = profile()
    sine = 4e9 - 10e6 + 10e6 * np.sin(2 * math.pi * times / 32e-6)
    error_pct = measure.spread_profile(times, sine, 32e-6, 20e6, 4e9)[1]
    report("sine against triangle", error_pct)
    assert 8 < error_pct < 15


def test_spread_profile_refuses_short_or_garbled_input():
    times, freqs = profile()
    with pytest.raises(ValueError):
        measure.spread_profile(times[:100], freqs[:100], 32e-6, 20e6, 4e9)
    freqs[10] = math.nan
    with pytest.raises(ValueError):
        measure.spread_profile(times, freqs, 32e-6, 20e6, 4e9)
