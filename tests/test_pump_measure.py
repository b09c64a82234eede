"""Storage pump measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
from sdpll import measure  # noqa: E402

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


# one-cycle zero from the nominal curve

def nominal_curve():
    """A nominal sweep with a dead zone from -4 to +4 ps and 8 nA of bleed on each cell."""
    offsets = np.arange(-20.0, 21.0, 2.0)
    above = cell_charge(offsets, dead_zone=4.0, bleed=0.2, current=0.05)
    below = cell_charge(offsets, dead_zone=4.0, bleed=-0.2, current=0.05)
    currents = {name: {"idle": 0.0, "up": 3.6e-6, "down": 3.6e-6} for name in ("above", "below")}
    return pump.Curve(offsets, {"above": above, "below": below}, currents)


def test_root_from_one_point_known_answer():
    curve = nominal_curve()
    seed = {"above": {"up": 3.6e-6 * 1.2, "down": 3.6e-6}, "below": {"up": 3.6e-6, "down": 3.6e-6 * 0.8}}

    # Seed with 20 % more up current, measured at the nominal zero of 8 ps
    volts = 0.2 - 0.05 * 1.2 * (8.0 - 4.0)
    found = curve.root("above", 8.0, volts, seed)
    report("above zero", found)
    assert found == pytest.approx(4.0 + 0.2 / 0.06, abs=1e-6)

    # Seed with 20 % less down current on the other side
    volts = -0.2 - 0.05 * 0.8 * (-8.0 + 4.0)
    found = curve.root("below", -8.0, volts, seed)
    report("below zero", found)
    assert found == pytest.approx(-4.0 - 0.2 / 0.04, abs=1e-6)


def test_root_rejects_a_rising_change():
    offsets = np.arange(-20.0, 21.0, 2.0)
    currents = {"above": {"idle": 0.0, "up": 1e-6, "down": 1e-6}}
    curve = pump.Curve(offsets, {"above": 0.05 * offsets}, currents)
    with pytest.raises(pump.MeasureError):
        curve.root("above", 4.0, 0.1, currents)


def test_curve_rejects_offset_outside_the_sweep():
    with pytest.raises(pump.MeasureError):
        nominal_curve().change("above", 30.0)


# signed pair drift

def test_drift_toward_rail_known_answer_both_sides():
    # Partner above its threshold (a low, rail VDD) rising 0.4 mV a cycle: half of it is the pair's rate
    assert measure.drift_toward_rail(0.4e-3, 0.01, 0.70, 4e-9) == pytest.approx(50.0)
    assert measure.drift_toward_rail(-0.4e-3, 0.01, 0.70, 4e-9) == pytest.approx(-50.0)

    # Partner below its threshold (a high, rail ground): falling is toward its rail
    assert measure.drift_toward_rail(-0.4e-3, 0.69, 0.70, 4e-9) == pytest.approx(50.0)
    assert measure.drift_toward_rail(0.4e-3, 0.69, 0.70, 4e-9) == pytest.approx(-50.0)


def test_drift_toward_rail_scales_with_the_period():
    assert measure.drift_toward_rail(0.4e-3, 0.0, 0.665, 8e-9) == pytest.approx(25.0)


def test_rail_sign_follows_the_threshold_output():
    assert measure.rail_sign(0.05, 0.70) == 1
    assert measure.rail_sign(0.65, 0.70) == -1
    assert measure.rail_sign(0.0, 0.735) == 1 and measure.rail_sign(0.735, 0.735) == -1


@pytest.mark.parametrize("change, a_volts, vdd, period", [
    (float("nan"), 0.01, 0.70, 4e-9),
    (None, 0.01, 0.70, 4e-9),
    ("0.4m", 0.01, 0.70, 4e-9),
    (0.4e-3, 0.35, 0.70, 4e-9),
    (0.4e-3, float("inf"), 0.70, 4e-9),
    (0.4e-3, 0.01, 0.0, 4e-9),
    (0.4e-3, 0.01, 0.70, 0.0),
    (0.4e-3, 0.01, 0.70, -4e-9),
])
def test_drift_toward_rail_rejects_garbled_input(change, a_volts, vdd, period):
    with pytest.raises(ValueError):
        measure.drift_toward_rail(change, a_volts, vdd, period)


def test_pair_drift_takes_the_partner_side():
    corner = type("Corner", (), {"vdd": 0.70})()
    start = {"nodes": {"a_above": 0.002, "a_below": 0.698}}
    assert pump.pair_drift(corner, start, "below", -0.4e-3) == pytest.approx(50.0)
    assert pump.pair_drift(corner, start, "above", -0.4e-3) == pytest.approx(-50.0)
    with pytest.raises(KeyError):
        pump.pair_drift(corner, {"nodes": {}}, "above", 0.4e-3)


# operating point

def test_printed_nodes_reads_print_all():
    text = (CASES / "pump_print_all.txt").read_text()
    nodes = pump.printed_nodes(text)
    assert nodes["vbn2"] == pytest.approx(0.3012)
    assert nodes["xcp2.upcint"] == pytest.approx(0.7)
    assert nodes["n.xcell_above.nbleedp#di"] == pytest.approx(0.4502)
    assert "circuit" not in nodes


def test_initial_conditions_hold_only_the_cells():
    text = pump.initial_conditions({"b_above": 0.45, "vbn2": 0.3012, "xcp2.upcint": 0.7})
    report("cards", text)
    assert ".ic v(b_above)=0.45" in text
    assert "v(vbn2)=0.3012" in text and text.count(".nodeset") == 1
    assert "v(b_above)" not in text.split(".ic")[0]


def test_initial_conditions_refuse_nothing():
    with pytest.raises(pump.MeasureError):
        pump.initial_conditions({})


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


def test_zero_estimate_stays_on_the_right_side():
    curve = nominal_curve()
    currents = {name: {"idle": 0.0, "up": 3.6e-6, "down": 3.6e-6} for name in ("above", "below")}

    # Both cycles discharge the cell below, so its zero lies below the lower cycle
    cycles = [(8.0, {"above": 0.0, "below": -0.2}), (-8.0, {"above": 0.2, "below": -0.05})]
    found, start, _ = pump.zero_estimate(curve, "below", cycles, currents, -8.0)
    report("below zero", found)
    assert found == pytest.approx(-9.0, abs=1e-6) and start == -8.0

    # A bracket keeps the zero between its cycles
    cycles = [(6.0, {"above": 0.1}), (10.0, {"above": -0.1})]
    found, start, _ = pump.zero_estimate(curve, "above", cycles, currents, 9.0)
    assert 6.0 <= found <= 10.0 and start == 10.0
    assert found == pytest.approx(8.0, abs=1e-6)

    # A bracket across the dead zone is carried from the cycle nearer the nominal zero
    cycles = [(-9.0, {"below": 0.05}), (7.0, {"below": -0.19})]
    found, start, _ = pump.zero_estimate(curve, "below", cycles, currents, -8.0)
    report("below zero across the dead zone", found)
    assert start == -9.0 and found == pytest.approx(-8.0, abs=1e-6)


def test_zero_estimate_rejects_a_rising_change():
    curve = nominal_curve()
    currents = {"above": {"idle": 0.0, "up": 3.6e-6, "down": 3.6e-6}}
    cycles = [(2.0, {"above": -0.1}), (10.0, {"above": 0.1})]
    with pytest.raises(pump.MeasureError):
        pump.zero_estimate(curve, "above", cycles, currents, 5.0)


def test_nodeset_skips_device_nodes_and_wraps():
    guess = {f"xcp2.n{k}": 0.1 * k for k in range(7)}
    guess["vdd#branch"] = -1e-5
    text = pump.nodeset(guess)
    report("nodeset", text)
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(xcp2.n3)=0.3" in lines[0] and "#" not in text
    assert pump.nodeset(None) == "" and pump.nodeset({}) == ""


def test_zero_estimate_heads_across_a_wide_bracket_without_bisecting():
    curve = nominal_curve()
    currents = {"below": {"idle": 0.0, "up": 3.6e-6, "down": 3.6e-6}}

    # The nominal curve carries the cycle at -8 ps past the falling cycle at +10 ps
    cycles = [(-8.0, {"below": 2.0}), (10.0, {"below": -0.2})]
    found, start, bisect = pump.zero_estimate(curve, "below", cycles, currents, -8.0)
    report("far end of a wide bracket", found)
    assert (found, start, bisect) == (10.0, -8.0, False)

    # The same miss inside a narrow bracket is bisected
    cycles = [(-8.0, {"below": 2.0}), (-4.0, {"below": -0.2})]
    found, start, bisect = pump.zero_estimate(curve, "below", cycles, currents, -8.0)
    assert (found, start, bisect) == (-6.0, -8.0, True)

    # A bracket of exactly the fine span is bisected, though 19.92 - 13.92 is above 6 in binary.
    # Heading for its far end had added the same offset again until the seed ran out of steps.
    cycles = [(13.92, {"below": 2.0}), (19.92, {"below": -0.2})]
    found, start, bisect = pump.zero_estimate(curve, "below", cycles, currents, 13.92)
    assert bisect and start == 13.92 and found == pytest.approx(16.92, abs=1e-9)


# PFD at rest before each cycle

def resting_wave(vdd=0.7):
    time = np.linspace(0.0, 10e-9, 101)
    wave = {"time": time}
    for net in pump.REST_NETS:
        wave[net] = np.full(time.size, vdd if net in ("upb", "dnb", "dncb") else 0.0)
    return wave


def test_pfd_at_rest_passes_idle_lines():
    corner = type("Corner", (), {"vdd": 0.7})()
    pump.pfd_at_rest(resting_wave(), corner, [0.3e-9, 4.3e-9])


@pytest.mark.parametrize("net, volts", [("up", 0.5), ("dn", 0.2), ("upc", 0.7), ("upb", 0.1), ("dncb", 0.3)])
def test_pfd_at_rest_catches_a_line_that_is_not_idle(net, volts):
    corner = type("Corner", (), {"vdd": 0.7})()
    wave = resting_wave()
    wave[net][wave["time"] >= 4e-9] = volts
    pump.pfd_at_rest(wave, corner, [0.3e-9])
    with pytest.raises(pump.MeasureError):
        pump.pfd_at_rest(wave, corner, [0.3e-9, 4.3e-9])


def test_pfd_at_rest_refuses_a_missing_line():
    corner = type("Corner", (), {"vdd": 0.7})()
    wave = resting_wave()
    del wave["dncb"]
    with pytest.raises(KeyError):
        pump.pfd_at_rest(wave, corner, [0.3e-9])


def test_initial_conditions_hold_the_resting_pfd():
    text = pump.initial_conditions({"b_above": 0.45, "xpfd.qu": 0.69, "vbn2": 0.3},
                                   {"xpfd.qu": 0.001})
    report("cards", text)
    nodeset, ic = text.split(".ic")
    assert "xpfd.qu" not in nodeset and "v(vbn2)=0.3" in nodeset
    assert "v(xpfd.qu)=0.001" in ic and "v(b_above)=0.45" in ic
