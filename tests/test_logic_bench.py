"""Logic bench tally and loop plant"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import bench_loader  # noqa: E402
import loop_plant  # noqa: E402
from loop_plant import Geometry, Loop, cp1_factor, cp2_factor, modulus_of, thermometer  # noqa: E402

bench = bench_loader.load("logic")


def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


# Tally

def test_tally_counts_listed_misses():
    records = bench.read_results(CASES / "logic_results_misses.jsonl")
    failures, cases, reset_unknown, misses = bench.tally(records)
    assert cases == len(bench.CASES) == 21
    assert reset_unknown == 2
    assert [name for name, _ in misses] == ["midway", "reference_stopped", "overrides",
                                             "array_glitch_locked", "reset"]
    assert failures == 5
    assert "52 of 64" in dict(misses)["reference_stopped"]


def test_tally_all_passed(tmp_path):
    records = [{"case": name, "passed": True} for name in bench.CASES]
    records.append({"case": "reset", "passed": True, "unknown": 0})
    path = write_records(tmp_path / "results.jsonl", records)
    assert bench.tally(bench.read_results(path)) == (0, 21, 0, [])


def test_tally_without_reset_count(tmp_path):
    records = [{"case": name, "passed": True} for name in bench.CASES]
    records.append({"case": "reset", "passed": True})
    path = write_records(tmp_path / "results.jsonl", records)
    failures, _, reset_unknown, misses = bench.tally(bench.read_results(path))
    assert reset_unknown is None and failures == 1 and misses[0][0] == "reset"


def test_tally_rejects_unknown_case(tmp_path):
    path = write_records(tmp_path / "results.jsonl", [{"case": "surprise", "passed": True}])
    with pytest.raises(bench.BenchError):
        bench.tally(bench.read_results(path))


def test_read_rejects_garbled():
    with pytest.raises(bench.BenchError):
        bench.read_results(CASES / "logic_results_garbled.jsonl")


@pytest.mark.parametrize("record", [{"passed": True}, {"case": "midway"}, {"case": "midway", "passed": "yes"}, [1]])
def test_read_rejects_incomplete(tmp_path, record):
    with pytest.raises(bench.BenchError):
        bench.read_results(write_records(tmp_path / "results.jsonl", [record]))


def test_read_rejects_duplicate(tmp_path):
    record = {"case": "midway", "passed": True}
    with pytest.raises(bench.BenchError):
        bench.read_results(write_records(tmp_path / "results.jsonl", [record, record]))


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_results(tmp_path / "absent.jsonl")


# Plant

def test_geometry_typical_and_corners():
    typical = Geometry.corner("typical")
    assert typical.frequency(0, 0) == pytest.approx(2.75e9)
    assert typical.frequency(15, 32) == pytest.approx(2.75e9 + 15 * 190e6 + 32 * 12e6)
    assert typical.span_hz(0) == pytest.approx(288e6)
    assert Geometry.corner("slow").frequency(8, 16) == pytest.approx(0.75 * typical.frequency(8, 16))
    assert Geometry.corner("fast").frequency(8, 16) == pytest.approx(1.30 * typical.frequency(8, 16))
    assert typical.frequency(9, 16) > typical.frequency(8, 16) > typical.frequency(8, 15)
    with pytest.raises(ValueError):
        typical.frequency(16, 0)


def test_thermometer():
    assert thermometer(16) == 0x0000FFFF
    assert thermometer(0) == 0
    assert thermometer(32) == 0xFFFFFFFF
    assert thermometer(2.4) == 0b11
    assert thermometer(2.5) == 0b111


def test_trim_and_modulus():
    assert [cp1_factor(0), cp1_factor(4), cp1_factor(15)] == [0.25, 1.0, 3.0625]
    assert [cp2_factor(0), cp2_factor(14), cp2_factor(15)] == [0.125, 1.0, 1.0625]
    for factor in (cp1_factor, cp2_factor):
        with pytest.raises(ValueError):
            factor(16)
        with pytest.raises(ValueError):
            factor(-1)
    assert [modulus_of(6, 1), modulus_of(7, 1), modulus_of(0, 0), modulus_of(1, 0)] == [14, 15, 16, 17]
    with pytest.raises(ValueError):
        modulus_of(8, 1)


def pumped(first, second):
    """Position and phase after one edge pair 100 ps apart, from mid-code."""
    loop = Loop(Geometry.corner("typical"), free_running_hz=None)
    loop.control(band=8, preset=False, en=True, cp1=loop_plant.CP1_NOMINAL, cp2=loop_plant.CP2_NOMINAL)
    edges = {"ref": loop.reference_edge, "fb": loop.feedback_edge}
    start_phase = loop.frequency() * 1e-9
    edges[first](1e-9)
    edges[second](1.1e-9)
    extra_phase = loop.phase - start_phase - loop.geometry.frequency(8, 16) * 0.1e-9
    return loop.position - 16, extra_phase


def test_late_feedback_pumps_up():
    moved, kicked = pumped("ref", "fb")
    assert moved == pytest.approx(loop_plant.CELLS_PER_SECOND * 100e-12, rel=1e-6)
    assert moved == pytest.approx(4.5e-3, rel=1e-3)
    assert kicked == pytest.approx(255e6 * 100e-12, rel=0.05)


def test_early_feedback_pumps_down():
    moved, kicked = pumped("fb", "ref")
    assert moved == pytest.approx(-4.5e-3, rel=1e-3)
    assert kicked < 0


def test_disabled_loop_holds():
    loop = Loop(Geometry.corner("typical"))
    loop.control(band=8, preset=False, en=False, cp1=loop_plant.CP1_NOMINAL, cp2=loop_plant.CP2_NOMINAL)
    loop.reference_edge(1e-9)
    loop.feedback_edge(2e-9)
    assert loop.position == 16


def test_preset_returns_mid_code():
    loop = Loop(Geometry.corner("typical"), position=3.2)
    loop.control(band=8, preset=True, en=False, cp1=loop_plant.CP1_NOMINAL, cp2=loop_plant.CP2_NOMINAL)
    assert loop.position == 16


def test_time_runs_forward_only():
    loop = Loop(Geometry.corner("typical"))
    loop.advance(2e-9)
    with pytest.raises(ValueError):
        loop.advance(1e-9)


# Testbench references

def test_ideal_triangle():
    import test_sdpll_logic as testbench
    values = testbench.ideal_triangle(8001)
    top = testbench.FRAC_TOP
    assert values[0] == top and values[8000] == top
    assert values[1] == top - 336 and values[4001] > values[4000]
    assert min(values) == testbench.FRAC_MIN
    assert all(values[k] >= values[k + 1] for k in range(4000))
    assert all(values[k] <= values[k + 1] for k in range(4000, 8000))


def test_status_fields_and_span():
    import test_sdpll_logic as testbench
    word = 4 | (1 << 3) | (1 << 5) | (6 << 8) | (11 << 12) | (7 << 18) | (9 << 22)
    fields = testbench.status_fields(word)
    assert fields == {"state": 4, "lock": 1, "cal_fail": 0, "spreading": 1, "lost": 0,
                      "band": 6, "position": 11, "cp1": 7, "cp2": 9}
    assert testbench.status_fields(1 << 4)["cal_fail"] == 1
    assert testbench.span_counts(Geometry.corner("typical"), band=0) == 18
    assert testbench.span_counts(Geometry.corner("fast"), band=0) == 24
