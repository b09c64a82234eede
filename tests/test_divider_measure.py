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


def runs_below_16(sequence):
    """(length, next modulus) of every run of 14 and 15, counted from idle at 16."""
    runs, length = [], 0
    for modulus in sequence:
        if modulus < 16:
            length += 1
        elif length:
            runs.append((length, modulus))
            length = 0
    return runs


def test_fixed_sequence_holds_every_triple():
    sequence = bench.FIXED_SEQUENCE
    triples = {tuple(sequence[k:k + 3]) for k in range(len(sequence) - 2)}
    print(len(sequence), "moduli,", len(triples), "distinct triples")
    assert len(sequence) == 66
    assert set(sequence) == {14, 15, 16, 17}
    assert len(triples) == 64


def test_fixed_sequence_ends_odd_and_even_runs_both_ways():
    kinds = {(length % 2, after) for length, after in runs_below_16(bench.FIXED_SEQUENCE)}
    print("run parity and next modulus", sorted(kinds))
    assert kinds == {(0, 16), (0, 17), (1, 16), (1, 17)}


@pytest.mark.parametrize("cycles, sizes", [
    (0, []),
    (1, [1]),
    (120, [60, 60]),
    (121, [60, 61]),
    (1000, [91, 91, 91, 91, 91, 91, 91, 91, 91, 91, 90]),
])
def test_mash_segments_cover_the_sequence(cycles, sizes):
    segments = bench.mash_segments(cycles)
    print(cycles, "cycles in", [len(s) for s in segments])
    assert sorted(len(s) for s in segments) == sorted(sizes)
    joined = [m for segment in segments for m in segment]
    assert joined == [int(m) for m in bench.mash.moduli(bench.MASH_FRACTION, cycles)]


def test_mash_cycles_option():
    assert bench.options([]).mash_cycles == bench.MASH_CYCLES
    assert bench.options(["--mash-cycles", "1000", "--corner", "tt_0v70_25c"]).mash_cycles == 1000
    for bad in (["--mash-cycles", "-1"], ["--mash-cycles", "many"], ["--max-step-ps", "0"]):
        with pytest.raises(SystemExit):
            bench.options(bad)


def test_miscount_stops_later_segments(monkeypatch):
    started = []

    def fake_segment(corner, name, moduli, fb_launch, frequency, step):
        started.append(name)
        return (2 if name == "fixed00" else 0), len(moduli)

    monkeypatch.setattr(bench, "settle", lambda corner, frequency, step: 0.0)
    monkeypatch.setattr(bench, "run_segment", fake_segment)
    monkeypatch.setattr(bench, "WORKERS", 1)
    jobs = [("fixed", 4e9, 5e-12, [16, 14], True),
            ("top", 7e9, 2e-12, [16, 14], False),
            ("mash", 4e9, 5e-12, [15, 16, 17], True)]
    totals = bench.check_sequences(None, jobs)
    print("started", started, "totals", totals)
    assert started == ["fixed00"]
    assert totals["fixed"] == [2, 2, False]
    assert totals["top"][2] and totals["mash"][2]


def test_clean_run_checks_every_segment(monkeypatch):
    monkeypatch.setattr(bench, "settle", lambda corner, frequency, step: 0.0)
    monkeypatch.setattr(bench, "run_segment",
                        lambda corner, name, moduli, *rest: (0, len(moduli)))
    jobs = [("fixed", 4e9, 5e-12, [16, 14], True),
            ("top", 7e9, 2e-12, [16, 14], False),
            ("mash", 4e9, 5e-12, [15, 16, 17], True),
            ("mash", 4e9, 5e-12, [15, 15], True)]
    totals = bench.check_sequences(None, jobs)
    print("totals", totals)
    assert totals == {"fixed": [0, 2, False], "top": [0, 2, False], "mash": [0, 5, False]}


def test_record_holds_the_result(tmp_path):
    corner = spice.Corner("tt_0v70_25c", "tt", 0.7, 25, 1, 1, None, None, tmp_path)
    figures = {"miscounts": 3, "cycles_checked": 1066, "mash_cycles": 1000}
    path = tmp_path / "records" / "divider-full-tt_0v70_25c.txt"
    bench.write_record(path, corner, figures, {"stopped_early": 0}, 101.26, 52.0)
    lines = dict(line.split(" = ", 1) for line in path.read_text().splitlines())
    print(lines)
    assert lines["command"].startswith("python3 ")
    assert lines["corner"] == "tt_0v70_25c"
    assert lines["bench"].startswith("benches/divider.py at commit ")
    assert (lines["miscounts"], lines["cycles_checked"]) == ("3", "1066")
    assert lines["cpu_minutes"] == "101.3"
