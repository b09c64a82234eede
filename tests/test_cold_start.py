"""Cold start plant and result"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import bench_loader  # noqa: E402
import logic_sim  # noqa: E402
from model_plant import FittedLoop, PlantError, UnmeasuredBand, load_bands, save_bands  # noqa: E402
from sdpll import model  # noqa: E402
from test_model import KSTEP, VDD, synthetic_fit  # noqa: E402

T_REF = 4e-9
BAND_MID = {4: 3.62e9, 6: 3.81e9, 7: 3.905e9, 8: 4.03e9}


def fitted(**changes):
    fit = synthetic_fit(**changes)
    fit.band_mid = model.band_table(BAND_MID)
    return fit


def released(fit, levels):
    plant = FittedLoop(fit)
    plant.control(fit.ring.band, preset=False, en=True, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    plant.b[:] = levels
    return plant


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# Plant against the fit

def test_preset_runs_the_band_table():
    plant = FittedLoop(fitted())
    for band, hertz in BAND_MID.items():
        plant.control(band, preset=True, en=False, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
        assert plant.frequency() == hertz
    assert plant.position == 16 and plant.thermometer_code() == 0x0000FFFF

    # Four free-running fb periods at band 4
    plant.control(4, preset=True, en=False, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    wait = plant.time_to_phase(64)
    assert wait == pytest.approx(64 / 3.62e9, rel=1e-12)
    plant.advance(wait)
    assert plant.phase == pytest.approx(64, rel=1e-12)


def test_released_array_runs_the_code_table():
    fit = fitted()

    # The active cell's a rises once it carries more than half its branch current
    for code, cells_high in ((8.0, 8), (12.3, 12), (12.8, 13), (20.0, 20)):
        hertz = fit.ring.code_frequency(code)
        plant = released(fit, model.settled_levels(fit, hertz))
        report(f"code {code}", f"{plant.frequency() / 1e9:.6f} GHz against {hertz / 1e9:.6f}")
        assert plant.frequency() == pytest.approx(hertz, abs=0.01 * KSTEP)
        assert plant.position == cells_high
        assert plant.thermometer_code() == (1 << cells_high) - 1


def pair(first, gap=100e-12):
    """Active cell's b, prop and phase gained after one edge pair against the same span free."""
    fit = fitted()
    plant = released(fit, model.settled_levels(fit, 4.0e9))
    before = plant.b.copy()
    free = plant.frequency()
    edges = {"ref": plant.reference_edge, "fb": plant.feedback_edge}
    edges[first](1e-9)
    edges["fb" if first == "ref" else "ref"](1e-9 + gap)
    plant.advance(1e-9 + gap + 200e-12)
    moved = plant.b - before
    return moved, plant.u, plant.phase - free * (1e-9 + gap + 200e-12)


def test_late_feedback_pumps_up():
    moved, prop, gained = pair("ref")
    assert prop < 0 and gained > 0
    assert moved.min() < 0 and moved.max() <= 0

    # A 100 ps up pulse of cp2 moves the cell by I2 t / Cs
    assert moved.min() == pytest.approx(-3.6e-6 * 100e-12 / 200e-15, rel=0.02)


def test_early_feedback_pumps_down():
    moved, prop, gained = pair("fb")
    assert prop > 0 and gained < 0
    assert moved.max() > 0 and moved.min() >= 0
    assert moved.max() == pytest.approx(3.6e-6 * 100e-12 / 200e-15, rel=0.02)


def test_disabled_loop_holds():
    fit = fitted()
    plant = released(fit, model.settled_levels(fit, 4.0e9))
    plant.control(fit.ring.band, preset=False, en=False, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    before = plant.b.copy()
    plant.reference_edge(1e-9)
    plant.feedback_edge(1.3e-9)
    assert plant.u == 0.0 and plant.pfd == 0
    assert np.allclose(plant.b, before, atol=1e-6)


def test_edges_follow_the_fitted_loop():
    """fb edges of the plant driven edge by edge against the fitted Loop's, from a 300 ps lag."""
    fit = fitted()
    levels = model.settled_levels(fit, 4.0e9, 0.5)
    lag = 300e-12
    cycles = 300
    loop = model.Loop(fit)
    expected = loop.run(loop.start(levels, fit.pump1.rest, lag), cycles).fb

    plant = released(fit, levels)
    plant.loop._settle_array(plant.b, plant.clamps, 0.0)
    target = (T_REF / 2 + lag) * plant.frequency()
    reference = T_REF / 2
    edges = []
    while len(edges) < cycles:
        feedback = plant.time + plant.time_to_phase(target)
        if reference <= feedback:
            plant.reference_edge(reference)
            reference += T_REF
        else:
            plant.feedback_edge(feedback)
            edges.append(feedback)
            target += 16
    error = np.max(np.abs(np.array(edges) - expected))
    report("largest fb difference", f"{error * 1e12:.4f} ps")
    assert error < 0.05e-12
    assert abs(expected[-1] - (T_REF / 2 + (cycles - 1) * T_REF)) < 10e-12


def test_another_band_is_refused():
    fit = fitted()
    plant = FittedLoop(fit)
    plant.control(7, preset=True, en=False, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    with pytest.raises(PlantError, match="band 7"):
        plant.control(7, preset=False, en=True, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    with pytest.raises(UnmeasuredBand) as missing:
        plant.control(5, preset=True, en=False, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)
    assert missing.value.band == 5


def test_fit_without_band_table_is_refused():
    with pytest.raises(model.FitError, match="mid-code"):
        FittedLoop(synthetic_fit())


def test_search_plant_needs_preset_band_and_refuses_release():
    with pytest.raises(UnmeasuredBand):
        FittedLoop(band_mid={4: 3.6e9}, vdd=VDD)
    plant = FittedLoop(band_mid={8: 4.0e9}, vdd=VDD)
    with pytest.raises(PlantError, match="band table only"):
        plant.control(8, preset=False, en=True, cp1=model.CP1_NOMINAL, cp2=model.CP2_NOMINAL)


@pytest.mark.parametrize("table", [{}, [4.0e9] * 16, {"8": 4.0e9, "9": 3.9e9}, {"16": 4.0e9},
                                   {"8": -4.0e9}, {"eight": 4.0e9}, {"8": float("nan")}])
def test_garbled_band_table_is_refused(table):
    with pytest.raises(model.FitError):
        model.band_table(table)


def test_band_file_round_trip_and_garbled(tmp_path):
    save_bands(tmp_path / "bands.json", {8: 4.03e9, 4: 3.62e9}, VDD)
    table, vdd = load_bands(tmp_path / "bands.json")
    assert table == {4: 3.62e9, 8: 4.03e9} and vdd == VDD
    with pytest.raises(model.FitError):
        load_bands(CASES / "cold_start_bands_garbled.json")
    with pytest.raises(model.FitError):
        load_bands(tmp_path / "absent.json")


def test_fit_keeps_its_band_table(tmp_path):
    model.save_fit(fitted(), tmp_path / "fit.json")
    assert model.load_fit(tmp_path / "fit.json").band_mid == BAND_MID
    data = json.loads((tmp_path / "fit.json").read_text())
    data["band_mid"]["9"] = 1e9
    (tmp_path / "garbled.json").write_text(json.dumps(data))
    with pytest.raises(model.FitError):
        model.load_fit(tmp_path / "garbled.json")


# Cocotb result

def write(path, *records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


LOCK = {"case": "cold_start", "passed": True, "detail": "", "stage": "lock", "band": 5,
        "lock_us": 11.2, "locked_state_us": 11.5}


def test_lock_result_read(tmp_path):
    result = logic_sim.read_cold_start(write(tmp_path / "r.jsonl", LOCK), "lock")
    assert result == {"band": 5, "lock_us": 11.2, "locked_state_us": 11.5}


def test_search_result_read(tmp_path):
    chosen = {"case": "cold_start", "passed": True, "stage": "search", "band": 6}
    asked = {"case": "cold_start", "passed": True, "stage": "search", "needs_band": 12}
    assert logic_sim.read_cold_start(write(tmp_path / "a.jsonl", chosen), "search") == {"band": 6}
    assert logic_sim.read_cold_start(write(tmp_path / "b.jsonl", asked), "search") == {"needs_band": 12}


def test_miss_gives_the_reason(tmp_path):
    missed = {"case": "cold_start", "passed": False, "detail": "AssertionError: calibration failed",
              "error": "AssertionError"}
    with pytest.raises(logic_sim.ColdStartMiss, match="calibration failed"):
        logic_sim.read_cold_start(write(tmp_path / "r.jsonl", missed), "lock")


def test_testbench_error_is_no_miss(tmp_path):
    stopped = {"case": "cold_start", "passed": False, "detail": "FitError: cannot read the fit",
               "error": "FitError"}
    with pytest.raises(logic_sim.BenchError, match="cannot read the fit"):
        logic_sim.read_cold_start(write(tmp_path / "r.jsonl", stopped), "lock")
    unlabelled = {"case": "cold_start", "passed": False, "detail": "AssertionError: no lock"}
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(write(tmp_path / "u.jsonl", unlabelled), "lock")


@pytest.mark.parametrize("change", [
    {"lock_us": None}, {"lock_us": "11.2"}, {"lock_us": -1.0}, {"lock_us": float("inf")},
    {"locked_state_us": 10.0}, {"band": 16}, {"band": True}, {"band": None}, {"stage": "search"},
    {"case": "cold_start_typical"}])
def test_garbled_lock_result_fails(tmp_path, change):
    record = {**LOCK, **change}
    record = {key: value for key, value in record.items() if value is not None}
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(write(tmp_path / "r.jsonl", record), "lock")


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(tmp_path / "absent.jsonl", "lock")
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(CASES / "cold_start_garbled.jsonl", "lock")
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(write(tmp_path / "e.jsonl"), "lock")
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(write(tmp_path / "two.jsonl", LOCK, {**LOCK, "case": "reset"}), "lock")
    both = {"case": "cold_start", "passed": True, "stage": "search", "band": 6, "needs_band": 7}
    with pytest.raises(logic_sim.BenchError):
        logic_sim.read_cold_start(write(tmp_path / "both.jsonl", both), "search")


# Search stages of the model bench

def model_bench():
    return bench_loader.load("model")


class Corner:
    vdd = VDD

    def __init__(self, workdir):
        self.workdir = workdir


def scripted_search(tmp_path, answers):
    """ColdStart.search with each search stage's result taken from answers in turn."""
    bench = model_bench()
    cold_start = bench.ColdStart(Corner(tmp_path))
    stages = iter(answers)

    def stage(name, environment):
        answer = next(stages)
        if isinstance(answer, Exception):
            raise answer
        return answer

    cold_start._stage = stage
    measured = []

    def mid_code(band):
        measured.append(band)
        return 3.0e9 + 0.19e9 * band

    return cold_start, cold_start.search(mid_code), measured


def test_search_measures_each_band_the_logic_asks_for(tmp_path):
    answers = [{"needs_band": 4}, {"needs_band": 6}, {"needs_band": 5}, {"band": 5}]
    cold_start, band, measured = scripted_search(tmp_path, answers)
    assert band == 5 and cold_start.band == 5
    assert measured == [8, 4, 6, 5]
    assert cold_start.miss is None and cold_start.broken is None


def test_search_miss_falls_back_to_the_table_search(tmp_path):
    answers = [{"needs_band": 12}, logic_sim.ColdStartMiss("the band search failed")]
    cold_start, band, measured = scripted_search(tmp_path, answers)

    # 4.0 GHz lies between bands 5 (3.95) and 6 (4.14), nearer band 5
    assert band == 5 and cold_start.band is None
    assert "band search failed" in cold_start.miss and cold_start.broken is None


def test_search_asking_twice_is_broken(tmp_path):
    cold_start, band, _ = scripted_search(tmp_path, [{"needs_band": 4}, {"needs_band": 4}])
    assert cold_start.band is None and "asked again for band 4" in cold_start.broken
    assert cold_start.lock_us(tmp_path / "fit.json", band) is None
