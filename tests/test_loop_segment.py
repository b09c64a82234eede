"""Start state and figures of the loop bench's locked segment"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from sdpll import measure, spice  # noqa: E402
import bench_loader  # noqa: E402

bench = bench_loader.load("loop")

VDD = 0.7
T_REF = bench.T_REF
PS = 1e-12
NS = 1e-9
CYCLES = 20
PROP_END = 0.35127
# Offsets of the settling run's fb edges: the last differs from the mean of the last 16
OFFSETS = (30.0 - 1.0 * np.arange(1, CYCLES + 1)) * PS
LED = 16.9875 * NS
DELAY = 22.5 * PS


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def held_bias(corner, band, prefix):
    """The bias's starting voltages without a bias solve, which the test's corner has no netlist for."""
    return [(prefix + "xbias.mf", 0.29)]


def corner(workdir):
    return spice.Corner("tt_test", "tt", VDD, 25.0, 1.0, 1.0, workdir / "header.spice",
                        CASES / "held_cell.sp", workdir)


def pulses(time, rises, width=2 * NS, edge=10 * PS):
    """Square wave from 0 to VDD that crosses VDD/2 rising at each of rises."""
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + width - edge / 2, VDD), (rise + width + edge / 2, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level, left=0.0, right=0.0)


def write_settle(workdir):
    """A settling record of 20 reference cycles with known offsets, final prop and ring phase."""
    time = np.arange(0.0, (CYCLES + 1) * T_REF + 0.5 * PS, 2 * PS)
    ref_rises = T_REF * np.arange(1, CYCLES + 1) + 20 * PS
    columns = {
        "ref": pulses(time, ref_rises),
        "fb": pulses(time, ref_rises + OFFSETS),
        "prop": 0.35 + (PROP_END - 0.35) * time / time[-1],
        "phase": time * 4.0e9 / bench.RATIO,
    }
    data = []
    for name in ("ref", "fb", "prop", "phase"):
        data += [time, columns[name]]
    np.savetxt(workdir / "settle.txt", np.column_stack(data))
    return time[-1]


def settled_from_cases(workdir, log_name="settle_end.log"):
    tstop = write_settle(workdir)
    shape_b = np.linspace(0.0, VDD, 8)
    shape_on = np.linspace(1.0, 0.0, 8)
    log_text = (CASES / log_name).read_text()
    return bench.settled_figures(corner(workdir), workdir, log_text, tstop, shape_b, shape_on, 8.0)


def deck_ics(text):
    line = next(line for line in text.splitlines() if line.startswith(".ic "))
    return {net: float(value) for net, value in re.findall(r"v\(([\w.]+)\)=([-+0-9.eE]+)", line)}


def deck_cells(text):
    kinds = {}
    for line in text.splitlines():
        if line.startswith("Xcell"):
            words = line.split()
            kinds[int(words[0][5:])] = words[-1]
    return kinds


# Start state against the settling run's end

def test_segment_starts_from_the_settling_end(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "bias_start", held_bias)
    settled = settled_from_cases(tmp_path)
    ends = spice.printed((CASES / "settle_end.log").read_text(), [f"b{k}_end" for k in range(1, 33)])
    b_end = np.array([ends[f"b{k}_end"] for k in range(1, 33)])
    report("settled offsets (ps)", settled["offsets"] / PS)

    start = bench.segment_start(settled, VDD)
    np.testing.assert_allclose(start["b"], b_end, atol=1e-9)
    assert start["prop"] == pytest.approx(PROP_END, abs=1e-6)
    assert start["offset"] == pytest.approx(OFFSETS[-1], abs=0.05 * PS)
    assert abs(start["offset"] - settled["offset_mean_ps"] * PS) > 5 * PS

    text, ref_first, enable_at, tstop = bench.locked_segment_deck(corner(tmp_path), 5, start, LED, DELAY)
    report("reference and en (ns)", (ref_first / NS, enable_at / NS, tstop / NS))

    # Check the initial conditions the deck writes
    ics = deck_ics(text)
    assert ics["xdut.prop"] == pytest.approx(PROP_END, abs=1e-6)
    for k in range(1, 33):
        assert ics[f"xdut.b{k}"] == pytest.approx(b_end[k - 1], abs=1e-6)
    assert ics["xdut.xring.n1"] == 0
    assert ics["xdut.xbias.mf"] == pytest.approx(0.29)

    # Check that mf is held at its starting voltage until the start-up has passed, then let go
    hold = re.search(r"^Vmf_hold mf_hold 0 (\S+)$", text, re.MULTILINE)
    assert float(hold.group(1)) == pytest.approx(0.29)
    assert re.search(r"^Smf_hold xdut\.xbias\.mf mf_hold mf_hold_on 0 mf_hold_switch$", text, re.MULTILINE)
    release = re.search(r"^Vmf_hold_on mf_hold_on 0 PWL\(0 1 (\S+) 1 (\S+) 0\)$", text, re.MULTILINE)
    assert float(release.group(1)) == pytest.approx(bench.START_UP, abs=0.05 * PS)
    assert float(release.group(2)) > float(release.group(1))

    # Check that the reference reaches the PFD the final offset before the led fb edge
    assert ref_first == pytest.approx(LED - OFFSETS[-1] - DELAY, abs=0.05 * PS)
    pulse = re.search(r"^Vref ref_train 0 PULSE\(0 \S+ (\S+) ", text, re.MULTILINE)
    assert float(pulse.group(1)) == pytest.approx(LED - OFFSETS[-1] - DELAY, abs=0.05 * PS)
    enable = re.search(r"^Vsrc_en src_en 0 PWL\(0 0 (\S+) 0 ", text, re.MULTILINE)
    assert float(enable.group(1)) == pytest.approx(ref_first - T_REF / 2, abs=0.05 * PS)
    assert tstop == pytest.approx(ref_first + 8.5 * T_REF, abs=0.05 * PS)

    # Check the window: cell 8 is the active one, though cells 1 to 7 sit a little off ground
    kinds = deck_cells(text)
    assert all(kinds[k] == "storage_cell_held_on" for k in range(1, 6))
    assert all(kinds[k] == "storage_cell" for k in range(6, 12))
    assert all(kinds[k] == "storage_cell_held_off" for k in range(12, 33))


def test_segment_placement_follows_the_offset_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "bias_start", held_bias)
    settled = settled_from_cases(tmp_path)
    for offset in (25 * PS, -25 * PS):
        settled["offsets"] = np.append(settled["offsets"][:-1], offset)
        start = bench.segment_start(settled, VDD)
        _, ref_first, _, _ = bench.locked_segment_deck(corner(tmp_path), 5, start, LED, DELAY)
        assert ref_first == pytest.approx(LED - offset - DELAY, abs=0.01 * PS)


def test_garbled_settling_end_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="b17_end"):
        settled_from_cases(tmp_path, "settle_end_garbled.log")


@pytest.mark.parametrize("change", ["short", "nan", "above", "prop", "no_offset", "far_offset", "missing"])
def test_garbled_start_state_fails(tmp_path, change):
    settled = settled_from_cases(tmp_path)
    if change == "short":
        settled["b_end"] = settled["b_end"][:31]
    elif change == "nan":
        settled["b_end"][9] = np.nan
    elif change == "above":
        settled["b_end"][20] = VDD + 0.2
    elif change == "prop":
        settled["prop_end"] = -0.01
    elif change == "no_offset":
        settled["offsets"] = np.array([])
    elif change == "far_offset":
        settled["offsets"][-1] = 0.6 * T_REF
    else:
        del settled["prop_end"]
    with pytest.raises((ValueError, KeyError)):
        bench.segment_start(settled, VDD)


def test_window_margin_finds_the_active_cell():
    levels = np.array([0.002] * 6 + [0.043, 0.41] + [VDD - 0.001] * 24)
    assert bench.transistor_window(levels, VDD, margin=bench.WINDOW_RAIL_MARGIN) == (6, 11)
    assert bench.transistor_window(levels, VDD) == (1, 4)
    exact = np.array([0.0] * 7 + [0.41] + [VDD] * 24)
    assert bench.transistor_window(exact, VDD, margin=bench.WINDOW_RAIL_MARGIN) == bench.transistor_window(exact, VDD)


# Figures of the locked segment

REF_PFD = LED - 10 * PS + T_REF * np.arange(9)
SEGMENT_OFFSETS = (10.0 + 0.5 * np.arange(9)) * PS
FB_LOW = np.array([5.0, 9.0, 13.0]) * NS + 3 * PS
ENABLE_AT = REF_PFD[0] - DELAY - T_REF / 2
SPUR_DELAY = 10 ** (-45 / 20) / (np.pi * 4e9)


def segment_wave(stop=REF_PFD[-1] + 2 * NS, fb_drop=None):
    """A locked segment with known offsets, a -45 dBc ring spur and 2.1 mW over its eight periods."""
    time = np.arange(0.0, stop, 1 * PS)
    fb = np.concatenate((FB_LOW, REF_PFD + SEGMENT_OFFSETS))
    if fb_drop is not None:
        fb = np.delete(fb, FB_LOW.size + fb_drop)
    out = 1.9 * NS + 0.25 * NS * np.arange(int((stop - 2.5 * NS) / (0.25 * NS)))
    out = out + SPUR_DELAY * np.sin(2 * np.pi * 250e6 * (out - REF_PFD[0]))
    # Draw 2 mA over the first four periods, 4 mA over the next four and 10 mA outside them
    idd = np.where(time < REF_PFD[4], -2e-3, -4e-3)
    idd = np.where((time < REF_PFD[0]) | (time > REF_PFD[8]), -10e-3, idd)
    return {"time": time, "ref": pulses(time, REF_PFD), "fb": pulses(time, fb),
            "out": pulses(time, out, width=0.12 * NS), "idd": idd, "prop": np.full(time.size, 0.35)}


def test_locked_figures_known():
    found = bench.locked_figures(segment_wave(), np.append(FB_LOW, LED), ENABLE_AT, VDD, 10 * PS)
    report("locked figures", found)
    assert found["offset_start_ps"] == pytest.approx(10.0, abs=0.01)
    assert found["offset_end_ps"] == pytest.approx(14.0, abs=0.01)
    assert found["offset_drift_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["ref_spur_dbc"] == pytest.approx(-45.0, abs=0.3)
    assert found["power_mw"] == pytest.approx(2.1, abs=0.005)
    assert found["skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_locked_figures_offset_placed_wrong():
    with pytest.raises(spice.SimulationError, match="wanted from the settling run"):
        bench.locked_figures(segment_wave(), np.append(FB_LOW, LED), ENABLE_AT, VDD, 40 * PS)


def test_locked_figures_missing_fb_edge():
    with pytest.raises(measure.PairingError):
        bench.locked_figures(segment_wave(fb_drop=5), np.append(FB_LOW, LED), ENABLE_AT, VDD, 10 * PS)


def test_locked_figures_run_stopped_early():
    with pytest.raises(spice.SimulationError, match="reference edges after en rose"):
        bench.locked_figures(segment_wave(stop=REF_PFD[6] + 1 * NS), np.append(FB_LOW, LED),
                             ENABLE_AT, VDD, 10 * PS)


def test_locked_figures_pass_disagrees():
    moved = np.append(FB_LOW + np.array([0.0, 0.0, 2 * PS]), LED)
    with pytest.raises(spice.SimulationError, match="differ by"):
        bench.locked_figures(segment_wave(), moved, ENABLE_AT, VDD, 10 * PS)


# Correction of the start state by the en-low pass

TABLE = np.linspace(3.80e9, 4.20e9, 33)
SHAPE_B = np.array([0.0, 0.2, 0.5, 0.7])
SHAPE_ON = np.array([1.0, 0.8, 0.2, 0.0])


def fb_edges(period):
    return 2 * NS + period * np.arange(6)


def test_correction_asks_the_fitted_ring_for_less_when_the_transistor_ring_runs_fast():
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    for period, slower in ((3.9886 * NS, True), (4.0114 * NS, False)):
        corrected, code, factor = bench.corrected_state(fb_edges(period), levels, TABLE, SHAPE_B, SHAPE_ON, VDD)
        report("period, factor, code", (period / NS, factor, code))
        assert factor == pytest.approx(period / T_REF, rel=1e-9)
        hertz = bench.fitted_frequency(TABLE, corrected, SHAPE_B, SHAPE_ON)
        assert hertz == pytest.approx(4.0e9 * period / T_REF, rel=1e-6)
        assert (hertz < 4.0e9) == slower


def test_correction_needs_two_fb_periods():
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    with pytest.raises(spice.SimulationError):
        bench.corrected_state(fb_edges(4 * NS)[:2], levels, TABLE, SHAPE_B, SHAPE_ON, VDD)
    with pytest.raises(spice.SimulationError):
        bench.corrected_state(np.array([2 * NS, 6 * NS, np.nan]), levels, TABLE, SHAPE_B, SHAPE_ON, VDD)


def test_correction_from_a_given_ratio_needs_no_pass():
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    for ratio, slower in ((0.9972, True), (1.0028, False)):
        corrected, code, kept = bench.corrected_state(None, levels, TABLE, SHAPE_B, SHAPE_ON, VDD, ratio)
        hertz = bench.fitted_frequency(TABLE, corrected, SHAPE_B, SHAPE_ON)
        report("ratio, code, fitted GHz", (ratio, code, hertz / 1e9))
        assert kept == ratio
        assert hertz == pytest.approx(4.0e9 * ratio, rel=1e-6)
        assert (hertz < 4.0e9) == slower


def test_correction_refuses_a_garbled_ratio():
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    for ratio in (float("nan"), 0.0, -1.0, 16.0):
        with pytest.raises(spice.SimulationError):
            bench.corrected_state(None, levels, TABLE, SHAPE_B, SHAPE_ON, VDD, ratio)


def test_ratio_of_the_same_pass_matches_the_measured_correction():
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.02, SHAPE_B, SHAPE_ON, VDD)
    ratio = bench.fitted_ratio(fb_edges(4.0114 * NS), levels, TABLE, SHAPE_B, SHAPE_ON)
    assert ratio == pytest.approx(4.02 / 4.0 * 4.0114 / 4.0, rel=1e-6)


def test_periods_within_the_tolerance():
    assert bench.periods_within(fb_edges(T_REF + 9 * PS))
    assert not bench.periods_within(fb_edges(T_REF - 11 * PS))
    # One period out, in either place of the last two
    edges = fb_edges(T_REF)
    for late in (edges.size - 1, edges.size - 2):
        moved = edges.copy()
        moved[late:] += 12 * PS
        assert not bench.periods_within(moved)
    # An earlier period out does not count
    moved = edges.copy()
    moved[1:] += 30 * PS
    assert bench.periods_within(moved)


def test_periods_within_needs_two_finite_periods():
    assert not bench.periods_within(fb_edges(T_REF)[:2])
    assert not bench.periods_within(np.array([2 * NS, 6 * NS, np.nan]))


def first_pass_only(monkeypatch, period):
    """enable_low_pass replaced by fixed fb edges of the given period for the first pass and of 4 ns after."""
    calls = []

    def fake(corner_, band, b_state, prop, full=False, stem="enable_low", window=None, check=True):
        calls.append((stem, np.array(b_state), check))
        edges = fb_edges(period if len(calls) == 1 else T_REF)
        if check and not bench.periods_within(edges):
            raise spice.SimulationError("period check")
        return edges, DELAY

    monkeypatch.setattr(bench, "enable_low_pass", fake)
    return calls


def test_first_pass_stands_when_its_periods_hold(monkeypatch):
    calls = first_pass_only(monkeypatch, T_REF + 3 * PS)
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    ratios = []
    b_state, fb_low, delay = bench.corrected_pass(corner(Path('.')), 5, levels, VDD / 2, TABLE, SHAPE_B, SHAPE_ON,
                                                  on_ratio=ratios.append)
    assert [stem for stem, _, _ in calls] == ["enable_low"]
    np.testing.assert_array_equal(b_state, levels)
    np.testing.assert_array_equal(fb_low, fb_edges(T_REF + 3 * PS))
    assert delay == DELAY
    assert ratios == [pytest.approx((T_REF + 3 * PS) / T_REF, rel=1e-9)]


def test_first_pass_off_is_corrected_and_run_again(monkeypatch):
    period = T_REF - 40 * PS
    calls = first_pass_only(monkeypatch, period)
    levels, _ = bench.behavioural.settled_state(TABLE / 1e9, 4.0, SHAPE_B, SHAPE_ON, VDD)
    b_state, fb_low, _ = bench.corrected_pass(corner(Path('.')), 5, levels, VDD / 2, TABLE, SHAPE_B, SHAPE_ON)
    assert [(stem, check) for stem, _, check in calls] == [("enable_low", False), ("enable_low_corrected", True)]
    np.testing.assert_array_equal(calls[1][1], b_state)
    # The transistor ring ran fast, so the fitted ring is asked for less than 4.0 GHz
    hertz = bench.fitted_frequency(TABLE, b_state, SHAPE_B, SHAPE_ON)
    assert hertz == pytest.approx(4.0e9 * period / T_REF, rel=1e-6)
    np.testing.assert_array_equal(fb_low, fb_edges(T_REF))
