"""Storage pump measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def cell_charge(offsets, dead_zone, bleed, current):
    """Charge per cycle into a cell whose bleed pulls it up, with a hard dead zone (ps, fC)."""
    offsets = np.asarray(offsets, dtype=float)
    width = np.sign(offsets) * np.clip(np.abs(offsets) - dead_zone, 0, None)
    return bleed - current * width


# static offset

def test_zero_crossing_known_answer():
    offsets = [24, 18, 14, 10, 6, 2]
    charges = cell_charge(offsets, dead_zone=4.0, bleed=0.03, current=0.0036)
    found = pump.zero_crossing(offsets, charges)
    report("static offset", found)
    assert found == pytest.approx(4.0 + 0.03 / 0.0036, abs=1e-9)


def test_zero_crossing_swapped_sign():
    offsets = np.array([24, 18, 14, 10, 6, 2])
    charges = cell_charge(offsets, dead_zone=4.0, bleed=0.03, current=0.0036)
    mirrored = pump.zero_crossing(-offsets, -charges)
    report("mirrored static offset", mirrored)
    assert mirrored == pytest.approx(-(4.0 + 0.03 / 0.0036), abs=1e-9)


def test_zero_crossing_order_free():
    offsets = np.array([3.0, 13.0, 8.0])
    charges = 0.5 - 0.1 * offsets
    assert pump.zero_crossing(offsets, charges) == pytest.approx(5.0)
    assert pump.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(5.0)


def test_zero_crossing_from_a_case_file():
    data = np.loadtxt(CASES / "pump_charge_sweep.txt")
    found = pump.zero_crossing(data[:, 0], data[:, 1])
    report("case file static offset", found)
    assert found == pytest.approx(-13.75, abs=1e-9)


def test_zero_crossing_rejects_no_crossing():
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([2, 6, 10], [0.3, 0.2, 0.1])


def test_zero_crossing_rejects_two_crossings():
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([0, 5, 10, 15], [1.0, -1.0, 1.0, 2.0])


@pytest.mark.parametrize("offsets, charges", [
    ([], []),
    ([1.0], [0.5]),
    ([1.0, 2.0], [0.5]),
    ([1.0, 1.0], [0.5, -0.5]),
    ([1.0, np.nan], [0.5, -0.5]),
    ([1.0, 2.0], [0.5, np.inf]),
])
def test_zero_crossing_rejects_garbled_input(offsets, charges):
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing(offsets, charges)


def test_zero_crossing_rejects_text():
    with pytest.raises(ValueError):
        pump.zero_crossing(["a", "b"], [1.0, -1.0])


def test_retry_extends_the_sweep_past_a_missed_zero():
    offsets = (14.0, 2.0, -9.0, -21.0)
    changes = {"above": np.array([-0.5, 0.2, 0.2, 0.9]), "below": np.array([-0.9, -0.2, -0.2, -0.1])}
    assert pump.retry_offsets(offsets, changes) == (-31.0, -25.0)
    changes = {"above": np.array([0.1, 0.2, 0.2, 0.9]), "below": np.array([-0.9, -0.2, -0.2, 0.3])}
    assert pump.retry_offsets(offsets, changes) == (18.0, 24.0)


def test_retry_refuses_when_nothing_is_missing():
    offsets = (14.0, 2.0, -9.0, -21.0)
    changes = {"above": np.array([-0.5, 0.2, 0.2, 0.9]), "below": np.array([-0.9, -0.2, 0.2, 0.3])}
    with pytest.raises(pump.MeasureError):
        pump.retry_offsets(offsets, changes)


# worst of seeds

def test_worst_picks_largest_magnitude_both_orders():
    values = {1: 12.0, 2: -31.5, 3: 30.0}
    assert pump.worst(values) == (2, -31.5)
    assert pump.worst(dict(reversed(list(values.items())))) == (2, -31.5)
    values = {1: -4.0, 2: 9.0}
    assert pump.worst(values) == (2, 9.0)
    assert pump.worst({2: 9.0, 1: -4.0}) == (2, 9.0)


def test_worst_rejects_missing_values():
    with pytest.raises(pump.MeasureError):
        pump.worst({})
    with pytest.raises(pump.MeasureError):
        pump.worst({1: 3.0, 2: None})
    with pytest.raises(pump.MeasureError):
        pump.worst({1: 3.0, 2: float("nan")})


# per-cycle change and slope

def ramp_wave(period, steps, jump):
    """A storage node that bleeds upward and steps by jump at each edge."""
    time = np.linspace(0, 5 * period, 5001)
    edges = period * (0.5 + np.arange(4))
    value = 0.4 + steps * time + jump * np.searchsorted(edges, time, side="right")
    return {"time": time, "b": value}, edges


def test_cycle_changes_known_answer():
    period = 4e-9
    wave, edges = ramp_wave(period, steps=2e4, jump=-1e-3)
    changes = pump.cycle_changes(wave, ["b"], edges, period, 0.3e-9)
    report("changes", changes["b"])
    assert changes["b"] == pytest.approx(2e4 * period - 1e-3, abs=1e-9)


def test_cycle_changes_rejects_edge_outside_wave():
    period = 4e-9
    wave, edges = ramp_wave(period, steps=2e4, jump=-1e-3)
    with pytest.raises(pump.MeasureError):
        pump.cycle_changes(wave, ["b"], [0.1e-9], period, 0.3e-9)
    with pytest.raises(pump.MeasureError):
        pump.cycle_changes(wave, ["b"], [19.9e-9], period, 0.3e-9)


def test_window_slope_known_answer():
    time = np.linspace(0, 1e-9, 101)
    wave = {"time": time, "b": 0.3 - 2e7 * time}
    assert pump.window_slope(wave, "b", 0.2e-9, 0.6e-9) == pytest.approx(-2e7)
    with pytest.raises(pump.MeasureError):
        pump.window_slope(wave, "b", 2e-9, 3e-9)


# threshold offsets on the netlist copy

NETLIST = """* two blocks
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n
+ nfin=2 $ pull-up
Nn y a vss vss nmos_rvt l=20n nfin=2
Cw y vss 0.15f
.ends inv
"""


def test_offset_copy_gives_every_transistor_its_own_offset():
    blocks = pump.subcircuits(NETLIST)
    text, devices = pump.offset_copy(blocks["inv"], "inv_3", np.random.default_rng(5))
    report("copy", text)
    assert devices == 2
    assert text.splitlines()[0].split()[1] == "inv_3"
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line]
    expected = np.random.default_rng(5).normal(0.0, pump.SIGMA_VT, 2)
    assert shifts == pytest.approx(expected, rel=1e-5)
    assert "Cw y vss 0.15f" in text and "delvtrand" not in text.splitlines()[3]


def test_offset_copy_nominal_has_zero_offsets():
    blocks = pump.subcircuits(NETLIST)
    text, _ = pump.offset_copy(blocks["inv"], "inv_0", None)
    assert text.count("delvtrand=0") == 2


def test_netlist_copy_rejects_missing_block(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    with pytest.raises(pump.MeasureError):
        pump.netlist_copy(source, tmp_path / "copy.spice", 1)
