"""Model figures under mismatch"""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))

from sdpll import model, model_mismatch  # noqa: E402
from test_model import ICP1, I2, KPROP, synthetic_fit  # noqa: E402

NOMINAL = {"ref1": 10e-6, "ref2": 10e-6, "icp1_up": 43e-6, "icp1_down": 42e-6,
           "icp2_up": 3.6e-6, "icp2_down": 3.5e-6, "gprop": 1.7e-3}
TRIMS = (model.CP1_NOMINAL, model.CP2_NOMINAL)


def figures(**scale):
    return {name: value * scale.get(name, 1.0) for name, value in NOMINAL.items()}


def unity(**changes):
    return {**{name: 1.0 for name in model_mismatch.RATIOS}, **changes}


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# Operating-point figures

def test_log_figures_of_solved_decks():
    found = model_mismatch.log_figures((CASES / "model_mismatch_op.txt").read_text())
    report("figures of the case", found)
    assert found["icp1_up"] == pytest.approx(4.31280e-05 + 2.585730e-11)
    assert found["icp1_down"] == pytest.approx(4.272138e-05 - 2.585730e-11)
    assert found["icp2_up"] == pytest.approx(9.54546e-07 + 4.238245e-10)
    assert found["icp2_down"] == pytest.approx(9.823125e-07 - 4.238245e-10)
    assert found["gprop"] == pytest.approx(1.743192e-03)
    assert found["ref1"] == pytest.approx(1.010383e-05)
    assert found["ref2"] == pytest.approx(9.953780e-06)


def test_garbled_log_fails():
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.log_figures((CASES / "model_mismatch_op_garbled.txt").read_text())
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.log_figures("")


VALUES = {"gprop": 1.7e-3, "prop_off": 0.0, "prop_up": -43e-6, "prop_down": 42e-6,
          "store_off": 0.0, "store_up": -3.6e-6, "store_down": 3.5e-6,
          **{f"ref{k}_{state}": 1e-5 for k in (1, 2) for state in model_mismatch.STATES}}


def test_swapped_pump_sign_fails():
    assert model_mismatch.operating_figures(VALUES)["icp1_up"] == pytest.approx(43e-6)
    assert model_mismatch.operating_figures(VALUES)["icp2_down"] == pytest.approx(3.5e-6)
    for name in ("prop_up", "store_down"):
        with pytest.raises(model_mismatch.SeedError):
            model_mismatch.operating_figures({**VALUES, name: -VALUES[name]})


def test_dead_bias_in_any_state_fails():
    for name in ("ref1_off", "ref2_up", "ref1_down"):
        with pytest.raises(model_mismatch.SeedError):
            model_mismatch.operating_figures({**VALUES, name: 2e-9})


def test_listed_nodes_leave_out_inner_nodes():
    nodes = model_mismatch.printed_nodes((CASES / "model_mismatch_op.txt").read_text())
    assert nodes["icp1"] == pytest.approx(0.3930137)
    assert nodes["iband"] == pytest.approx(0.3672)
    assert not any("#" in node for node in nodes)
    line = model_mismatch.nodeset_lines({"a": 0.1, "b": 0.25})
    assert line == [".nodeset v(a)=0.1 v(b)=0.25"]


# Ratios

def test_known_ratio_is_recovered():
    found = model_mismatch.ratios(NOMINAL, figures(icp1_up=1.19, icp2_down=0.84, gprop=1.07))
    assert found["icp1_up"] == pytest.approx(1.19)
    assert found["icp1_down"] == pytest.approx(1.0)
    assert found["icp2_down"] == pytest.approx(0.84)
    assert found["kprop"] == pytest.approx(1.07)
    assert found["ref1"] == pytest.approx(1.0)


def test_missing_or_non_finite_seed_figure_fails():
    seed = figures()
    del seed["gprop"]
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.ratios(NOMINAL, seed)
    for bad in (math.nan, math.inf, "1e-6 A", None, 0.0, -43e-6):
        with pytest.raises(model_mismatch.SeedError):
            model_mismatch.ratios(NOMINAL, {**figures(), "icp1_up": bad})
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.ratios({**NOMINAL, "icp2_up": math.nan}, figures())


# Scaled fit

def test_scaled_fit_moves_each_gain_by_its_ratio():
    fit = synthetic_fit()
    scaled = model_mismatch.scaled_fit(fit, unity(icp1_up=1.2, icp1_down=0.8, icp2_up=1.5, icp2_down=0.5,
                                                  kprop=1.3))
    assert scaled.ring.kprop() == pytest.approx(1.3 * KPROP, rel=1e-6)
    assert scaled.ring.code_frequency(16) == pytest.approx(fit.ring.code_frequency(16))
    up, down = scaled.pump1.currents(scaled.pump1.rest, model.CP1_NOMINAL)
    assert (up, down) == pytest.approx((1.2 * ICP1, 0.8 * ICP1))
    assert scaled.cells.up == pytest.approx(np.full(fit.cells.b.size, 1.5 * I2))
    assert scaled.cells.down == pytest.approx(np.full(fit.cells.b.size, 0.5 * I2))
    assert fit.ring.kprop() == pytest.approx(KPROP, rel=1e-6)
    assert fit.pump1.up == pytest.approx(np.full(fit.pump1.prop.size, ICP1))


def test_unit_ratios_give_the_nominal_figures():
    fit = synthetic_fit()
    nominal = model.loop_figures(fit, *TRIMS)
    found = model_mismatch.seed_figures(fit, TRIMS, unity())
    assert found["bw_min_mhz"] == pytest.approx(nominal["bw_min_hz"] / 1e6)
    assert found["bw_max_mhz"] == pytest.approx(nominal["bw_max_hz"] / 1e6)
    assert found["peaking_db"] == pytest.approx(nominal["peaking_db"])


def test_doubled_proportional_gain_is_seen():
    fit = synthetic_fit()
    nominal = model_mismatch.seed_figures(fit, TRIMS, unity())
    doubled = model_mismatch.seed_figures(fit, TRIMS, unity(icp1_up=2.0, icp1_down=2.0))
    halved = model_mismatch.seed_figures(fit, TRIMS, unity(kprop=0.5))
    report("bandwidth nominal, Icp1 doubled, Kprop halved (MHz)",
           (nominal["bw_min_mhz"], doubled["bw_min_mhz"], halved["bw_min_mhz"]))
    assert 1.5 < doubled["bw_min_mhz"] / nominal["bw_min_mhz"] < 2.5
    assert 0.4 < halved["bw_min_mhz"] / nominal["bw_min_mhz"] < 0.7


def test_bad_ratio_fails():
    fit = synthetic_fit()
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.scaled_fit(fit, {"icp1_up": 1.0})
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.scaled_fit(fit, unity(kprop=math.nan))
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.scaled_fit(fit, unity(icp2_up=-1.0))


# Worst over seeds

def results(*rows):
    return {seed: {"bw_min_mhz": low, "bw_max_mhz": high, "peaking_db": peak}
            for seed, (low, high, peak) in enumerate(rows, start=1)}


def test_worst_picks_each_end_in_either_order():
    rows = [(2.4, 3.1, 0.9), (1.7, 2.9, 1.8), (2.9, 4.6, 1.1)]
    for order in (rows, rows[::-1]):
        found = model_mismatch.worst(results(*order), seeds=(1, 2, 3))
        assert found["bw_low"][1] == 1.7
        assert found["bw_high"][1] == 4.6
        assert found["peaking"][1] == 1.8
    assert model_mismatch.worst(results(*rows), seeds=(1, 2, 3))["bw_low"][0] == 2
    assert model_mismatch.worst(results(*rows[::-1]), seeds=(1, 2, 3))["bw_high"][0] == 1


def test_summary_prints_both_bandwidth_ends_under_one_name():
    found = model_mismatch.worst(results((2.4, 3.1, 0.9), (1.7, 2.9, 1.8)), seeds=(1, 2))
    assert model_mismatch.summary_lines(found) == ["bandwidth_mismatch_mhz = 1.7000",
                                                   "bandwidth_mismatch_mhz = 3.1000",
                                                   "peaking_mismatch_db = 1.8000"]


def test_failed_or_missing_seed_fails():
    found = results((2.4, 3.1, 0.9), (1.7, 2.9, 1.8))
    found[2] = "OperatingPointError: no convergence"
    with pytest.raises(model_mismatch.SeedError, match="seed 2"):
        model_mismatch.worst(found, seeds=(1, 2))
    with pytest.raises(model_mismatch.SeedError, match="seed 3"):
        model_mismatch.worst(results((2.4, 3.1, 0.9), (1.7, 2.9, 1.8)), seeds=(1, 2, 3))


def test_non_finite_or_missing_result_fails():
    found = results((2.4, 3.1, 0.9), (1.7, math.nan, 1.8))
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.worst(found, seeds=(1, 2))
    found = results((2.4, 3.1, 0.9), (1.7, 2.9, 1.8))
    del found[1]["peaking_db"]
    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.worst(found, seeds=(1, 2))


def test_run_counts_a_seed_that_fails_twice(tmp_path, monkeypatch):
    fit = synthetic_fit(ring=replace(synthetic_fit().ring, rail=0.37))

    class Corner:
        workdir = tmp_path

    def seed_point(corner, fit, seed, hints, folder):
        if seed == 3:
            raise model_mismatch.spice.OperatingPointError("seed 3 found no operating point")
        return figures(icp1_up=1 + 0.05 * seed), {}

    monkeypatch.setattr(model_mismatch, "nominal_point", lambda *args: (NOMINAL, [], {"bias": 1}))
    monkeypatch.setattr(model_mismatch, "seed_point", seed_point)
    lines = []
    found = model_mismatch.run(Corner(), fit, lines.append, seeds=(1, 2, 3, 4))
    assert isinstance(found[3], str) and "OperatingPointError" in found[3]
    assert found[4]["bw_min_mhz"] > found[1]["bw_min_mhz"]
    assert any("seed 3: failed" in line for line in lines)
    assert sum("Icp1 x" in line for line in lines) == 3
    with pytest.raises(model_mismatch.SeedError, match="seed 3"):
        model_mismatch.worst(found, seeds=(1, 2, 3, 4))


def test_run_needs_the_running_rail(tmp_path):
    class Corner:
        workdir = tmp_path

    with pytest.raises(model_mismatch.SeedError):
        model_mismatch.run(Corner(), synthetic_fit(), print)


def scripted_seed(tmp_path, monkeypatch, failing):
    """seed_point with each deck's run scripted: the (state, hint) pairs in failing raise."""
    case = (CASES / "model_mismatch_op.txt").read_text()
    runs = []

    def solve(corner, fit, netlist, hint, folder, state, stem):
        runs.append((state, hint[0]))
        if (state, hint[0]) in failing:
            raise model_mismatch.spice.OperatingPointError(f"{stem}: no operating point")
        return case

    monkeypatch.setattr(model_mismatch, "seeded_copy", lambda corner, seed, folder: (folder / "copy.sp", {}))
    monkeypatch.setattr(model_mismatch, "own_hint", lambda *args: ["own"])
    monkeypatch.setattr(model_mismatch, "solve", solve)
    hints = {state: ["nominal"] for state in model_mismatch.STATES}
    return runs, lambda: model_mismatch.seed_point(None, None, 1, hints, tmp_path)


def test_a_state_that_fails_is_rerun_once_from_its_own_hint(tmp_path, monkeypatch):
    runs, seed_point = scripted_seed(tmp_path, monkeypatch, {("up", "nominal")})
    found, retried = seed_point()
    assert list(retried) == ["up"]
    assert runs == [("off", "nominal"), ("up", "nominal"), ("up", "own"), ("down", "nominal")]
    assert found["icp1_up"] == pytest.approx(4.31280e-05 + 2.585730e-11)


def test_a_state_that_fails_twice_fails_the_seed(tmp_path, monkeypatch):
    runs, seed_point = scripted_seed(tmp_path, monkeypatch, {("down", "nominal"), ("down", "own")})
    with pytest.raises(model_mismatch.spice.SimulationError):
        seed_point()
    assert runs[-2:] == [("down", "nominal"), ("down", "own")]
