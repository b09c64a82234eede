"""Divider period counter"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from sdpll import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 250e-12
DELAY = 40e-12


def synthetic_edges(moduli, extra=4):
    """VCO rising edges every PERIOD and fb edges DELAY after the edge that ends each count."""
    vco = np.arange(sum(moduli) + extra + 2) * PERIOD
    fb = PERIOD + DELAY + PERIOD * np.cumsum(np.concatenate([[0], moduli]))
    return vco, fb


def test_exact_sequence_counts_zero():
    moduli = [16, 14, 15, 17, 14, 16, 15, 17]
    vco, fb = synthetic_edges(moduli)
    print("counting", len(moduli), "clean periods")
    assert bench.count_periods(vco, fb).tolist() == moduli
    assert bench.compare(bench.count_periods(vco, fb), moduli) == 0


def test_one_planted_period_counts_one():
    moduli = [16, 14, 15, 17, 14, 16, 15, 17]
    planted = list(moduli)
    planted[4] = 8
    vco, fb = synthetic_edges(planted)
    print("counting with period 4 planted at 8")
    assert bench.compare(bench.count_periods(vco, fb), moduli) == 1


def test_planted_period_in_both_directions():
    moduli = [16, 17, 16]
    for wrong in (15, 18):
        vco, fb = synthetic_edges([16, wrong, 16])
        print("planted", wrong)
        assert bench.compare(bench.count_periods(vco, fb), moduli) == 1


def test_swapped_edges_fail():
    moduli = [16, 14, 17]
    vco, fb = synthetic_edges(moduli)
    print("swapping fb and VCO edges")
    with pytest.raises(bench.MeasureError):
        bench.compare(bench.count_periods(fb, vco), moduli)
    with pytest.raises(bench.MeasureError):
        bench.compare(bench.count_periods(fb[1:], vco[2:-2]), moduli)


def test_rising_edges_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.35 * 4])
    edges = bench.rising_edges(times, wave, 0.35)
    print("edges", edges)
    assert edges == pytest.approx([0.5, 4.25])


def test_file_with_planted_period():
    wave = spice.read_wrdata(CASES / "divider_planted.txt", ["in", "fb"])
    vco = bench.rising_edges(wave["time"], wave["in"], 0.35)
    fb = bench.rising_edges(wave["time"], wave["fb"], 0.35)
    counts = bench.count_periods(vco, fb)
    print("counts from file", counts.tolist())
    assert counts.tolist() == [16, 14, 16, 15, 16]
    assert bench.compare(counts, [16, 14, 17, 15, 16]) == 1


def test_garbled_file_raises():
    print("reading a file with a non-numeric field")
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "divider_garbled.txt", ["in", "fb"])


def test_missing_file_raises():
    with pytest.raises(OSError):
        spice.read_wrdata(CASES / "divider_absent.txt", ["in", "fb"])


@pytest.mark.parametrize("times, wave", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 0.7]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7]),
])
def test_bad_wave_raises(times, wave):
    with pytest.raises(bench.MeasureError):
        bench.rising_edges(times, wave, 0.35)


def test_bad_edges_raise():
    vco, fb = synthetic_edges([16, 16])
    with pytest.raises(bench.MeasureError):
        bench.count_periods(vco, fb[:1])
    with pytest.raises(bench.MeasureError):
        bench.count_periods(vco, fb[::-1])
    with pytest.raises(bench.MeasureError):
        bench.count_periods([], fb)
    with pytest.raises(bench.MeasureError):
        bench.compare([16, 16], [16, 16, 16])


def test_control_words_follow_launch_edges():
    period = 1.0
    moduli = [14, 17, 15]
    launches = bench.launch_times(0.0, moduli, period)
    print("launch edges", launches)
    assert launches.tolist() == [0.0, 16.0, 30.0]
    points = bench.control_pwl(moduli, launches, period)
    assert [round(t, 3) for t, v in points["ext"][1:]] == [1.5, 1.5, 17.5, 17.5, 31.5, 31.5]
    assert [v for t, v in points["ext"]] == [0, 0, 1, 1, 0, 0, 1]
    assert [v for t, v in points["p0"]] == [0, 0, 1]
