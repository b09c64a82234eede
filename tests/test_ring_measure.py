"""Ring bench measurement code"""

from pathlib import Path

import numpy as np
import pytest

import bench_loader
from sdpll import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

ring = bench_loader.load("ring")

GHZ = 1e9


def linear_table(intervals):
    """Bands that rise linearly from low to high over codes 0..32, in GHz."""
    table = {}
    for band, (low, high) in enumerate(intervals):
        for code in range(33):
            table[band, code] = (low + (high - low) * code / 32) * GHZ
    return table


def square_wave(hertz, duration=3e-9, step=1e-12, duty=0.5, high=0.7, rise=15e-12):
    time_s = np.arange(0.0, duration, step)
    phase = (time_s * hertz) % 1.0
    wave = np.where(phase < duty, high, 0.0)
    kernel = np.ones(int(rise / step)) / int(rise / step)
    return time_s, np.convolve(wave, kernel, mode="same")


# coverage and overlap

def test_coverage_of_contiguous_bands():
    print("coverage of three overlapping bands")
    table = linear_table([(3.0, 3.4), (3.3, 3.8), (3.7, 4.5)])
    low, high = ring.coverage(table)
    assert low == pytest.approx(3.0 * GHZ)
    assert high == pytest.approx(4.5 * GHZ)


def test_gap_breaks_coverage():
    print("a gap below the target cuts the covered interval")
    table = linear_table([(3.0, 3.4), (3.5, 3.9), (3.85, 4.3)])
    low, high = ring.coverage(table)
    assert low == pytest.approx(3.5 * GHZ)
    assert high == pytest.approx(4.3 * GHZ)
    assert ring.overlap_min_frac(table) == pytest.approx(-0.25)


def test_target_in_gap_gives_empty_coverage():
    print("a target inside a gap gives an empty interval")
    table = linear_table([(3.0, 3.9), (4.1, 4.5)])
    assert ring.coverage(table) == (4.0 * GHZ, 4.0 * GHZ)


def test_overlap_smaller_first():
    print("least overlap in the lower pair")
    table = linear_table([(3.0, 3.4), (3.3, 3.8), (3.6, 4.5)])
    assert ring.overlap_min_frac(table) == pytest.approx(0.1 / 0.4)


def test_overlap_smaller_last():
    print("least overlap in the upper pair")
    table = linear_table([(3.0, 3.4), (3.2, 3.8), (3.7, 4.5)])
    assert ring.overlap_min_frac(table) == pytest.approx(0.1 / 0.6)


def test_overlap_uses_smaller_span():
    print("overlap over the smaller band's span")
    table = linear_table([(3.0, 4.0), (3.9, 4.1)])
    assert ring.overlap_min_frac(table) == pytest.approx(0.1 / 0.2)


# cell steps

def test_step_of_linear_band():
    print("a linear band steps most at its first cell")
    table = linear_table([(3.2, 3.6)])
    assert ring.step_max_pct(table) == pytest.approx(0.0125 / 3.2 * 100)


@pytest.mark.parametrize("band", [0, 2])
def test_step_max_finds_the_large_step(band):
    print(f"one large step in band {band}")
    table = linear_table([(3.0, 3.4), (3.3, 3.8), (3.7, 4.1)])
    for code in range(20, 33):
        table[band, code] += 0.02 * GHZ
    before = table[band, 19]
    expected = (table[band, 20] - before) / before * 100
    assert ring.step_max_pct(table) == pytest.approx(expected)


def test_falling_step_counts_by_magnitude():
    print("a cell that slows the ring counts by magnitude")
    table = linear_table([(3.0, 3.4)])
    for code in range(10, 33):
        table[0, code] -= 0.05 * GHZ
    before = table[0, 9]
    expected = abs(table[0, 10] - before) / before * 100
    assert ring.step_max_pct(table) == pytest.approx(expected)


def test_operating_point_and_kstep():
    print("band nearest the target at mid-code, and its cell step")
    table = linear_table([(3.5, 3.82), (3.84, 4.16), (4.1, 4.42)])
    band, code = ring.operating_point(table)
    assert (band, code) == (1, 16)
    assert ring.kstep_hz(table, band, code) == pytest.approx(0.01 * GHZ)


def test_missing_code_raises():
    print("a band without code 32 fails")
    table = linear_table([(3.0, 3.4), (3.3, 3.8)])
    del table[1, 32]
    with pytest.raises(ring.MeasurementError):
        ring.coverage(table)
    with pytest.raises(ring.MeasurementError):
        ring.step_max_pct(table)


# frequency from a waveform

@pytest.mark.parametrize("hertz", [2.7e9, 4.123e9, 6.5e9])
def test_frequency_of_square_wave(hertz):
    print(f"square wave at {hertz / GHZ} GHz")
    time_s, wave = square_wave(hertz)
    measured = ring.frequency(time_s, wave, 0.2e-9, 2.8e-9, 0.0, 0.7)
    assert measured == pytest.approx(hertz, rel=2e-4)


def test_frequency_ignores_duty_cycle():
    print("a 30 % duty cycle gives the same frequency")
    time_s, wave = square_wave(4.0e9, duty=0.3)
    assert ring.frequency(time_s, wave, 0.2e-9, 2.8e-9, 0.0, 0.7) == pytest.approx(4.0e9, rel=2e-4)


def test_stopped_ring_raises():
    print("a flat output fails")
    time_s = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time_s, np.full(time_s.size, 0.35), 0.2e-9, 2.8e-9, 0.0, 0.7)


def test_small_swing_raises():
    print("an output that misses the rails fails")
    time_s, wave = square_wave(4.0e9, high=0.3)
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time_s, wave + 0.2, 0.2e-9, 2.8e-9, 0.0, 0.7)


def test_stuttering_ring_raises():
    print("a missing pulse fails")
    time_s, wave = square_wave(4.0e9)
    wave[(time_s > 1.45e-9) & (time_s < 1.70e-9)] = 0.0
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time_s, wave, 0.2e-9, 2.8e-9, 0.0, 0.7)


def test_too_few_edges_raises():
    print("a window shorter than three periods fails")
    time_s, wave = square_wave(1.0e9)
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time_s, wave, 0.1e-9, 2.9e-9, 0.0, 0.7)


def test_non_finite_sample_raises():
    print("a NaN sample fails")
    time_s, wave = square_wave(4.0e9)
    wave[100] = np.nan
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time_s, wave, 0.0, 2.9e-9, 0.0, 0.7)


# table file

def test_table_round_trip(tmp_path):
    print("table written and read back")
    table = linear_table([(3.0, 3.4), (3.3, 3.8)])
    ring.write_table(tmp_path / "ring_table.csv", table)
    back = ring.read_table(tmp_path / "ring_table.csv")
    assert back.keys() == table.keys()
    assert all(back[key] == pytest.approx(table[key], rel=1e-6) for key in table)


def test_missing_table_raises(tmp_path):
    print("a missing table fails")
    with pytest.raises(ring.MeasurementError):
        ring.read_table(tmp_path / "ring_table.csv")


def test_garbled_table_raises():
    print("a garbled number fails")
    with pytest.raises(ring.MeasurementError):
        ring.read_table(CASES / "ring_table_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    "band,code,freq\n0,0,3e9\n",
    "band,code,frequency_hz\n",
    "band,code,frequency_hz\n0,0,3e9\n0,0,3.1e9\n",
    "band,code,frequency_hz\n0,0,-3e9\n",
    "band,code,frequency_hz\n0,0,3e9,1\n",
    "band,code,frequency_hz\n0,0\n",
])
def test_bad_tables_raise(tmp_path, text):
    print(f"bad table {text!r}")
    path = tmp_path / "ring_table.csv"
    path.write_text(text)
    with pytest.raises(ring.MeasurementError):
        ring.read_table(path)


# hold room

def test_hold_room_known_answer():
    # Bands 100 MHz apart at mid-code, 10 MHz a cell: the target settles 5 cells either side
    table = {(band, code): (3.9e9 + band * 100e6 + (code - 16) * 10e6) for band in range(3) for code in range(33)}
    low, high, room = ring.hold_room(table, 1, supply_hz=20e6, temp_hz=10e6, spread_hz=20e6)
    assert (low, high) == (pytest.approx(11.0), pytest.approx(21.0))
    # Down: from code 11 to code 3 is 80 MHz, less 50 MHz; up: from 21 to 30 is 90 MHz, less 30 MHz
    assert room == pytest.approx(30e6)


def test_hold_room_takes_the_smaller_side_either_way():
    table = {(band, code): (3.9e9 + band * 100e6 + (code - 16) * 10e6) for band in range(3) for code in range(33)}
    # The spread narrows only the room down, which then binds
    _, _, down_bound = ring.hold_room(table, 1, supply_hz=20e6, temp_hz=10e6, spread_hz=50e6)
    assert down_bound == pytest.approx(0.0)
    # With no spread and a[28] as the upper test, the room up (70 - 30 MHz) binds
    _, _, up_bound = ring.hold_room(table, 1, supply_hz=20e6, temp_hz=10e6, spread_hz=0.0, high=28)
    assert up_bound == pytest.approx(40e6)


def test_hold_room_rejects_garbled_input():
    table = {(band, code): (3.9e9 + band * 100e6 + (code - 16) * 10e6) for band in range(3) for code in range(33)}
    with pytest.raises(ring.MeasurementError):
        ring.hold_room(table, 1, supply_hz=-1.0, temp_hz=0.0)
    with pytest.raises(ring.MeasurementError):
        ring.hold_room({k: v for k, v in table.items() if k != (1, 7)}, 1, 0.0, 0.0)
    with pytest.raises(ring.MeasurementError):
        ring.hold_room({k: v for k, v in table.items() if k[0] == 1}, 1, 0.0, 0.0)
    flat = dict(table)
    flat[1, 9] = flat[1, 8]
    with pytest.raises(ring.MeasurementError):
        ring.hold_room(flat, 1, 0.0, 0.0)


def test_temp_change_takes_the_steeper_side_either_way():
    assert ring.temp_change_hz({-40.0: 4.065e9, 25.0: 4.0e9, 125.0: 3.9e9}) == pytest.approx(50e6)
    assert ring.temp_change_hz({-40.0: 4.13e9, 25.0: 4.0e9, 125.0: 3.95e9}) == pytest.approx(100e6)
    with pytest.raises(ring.MeasurementError):
        ring.temp_change_hz({-40.0: 4.1e9, 125.0: 3.9e9})


# tuning-curve plot

def test_plot_tuning_reads_corner_tables_and_rejects_garbled_ones(tmp_path):
    plot_tuning = bench_loader.load("plot_tuning", "plot_tuning")
    path = tmp_path / "ring_table.csv"
    ring.write_table(path, linear_table([(3.0, 3.4), (3.3, 3.8)]))
    (corner, table), = plot_tuning.panels([f"tt={path}"])
    assert corner == "tt" and table[1, 32] == pytest.approx(3.8 * GHZ)
    with pytest.raises(SystemExit):
        plot_tuning.panels([str(path)])
    (tmp_path / "bad.csv").write_text("band,code\n1,2\n")
    with pytest.raises(plot_tuning.ring.MeasurementError):
        plot_tuning.panels([f"tt={tmp_path / 'bad.csv'}"])


# supply drift

def test_supply_drifts_take_the_larger_of_fast_and_settled_either_way():
    fast = {0.665: 3.970e9, 0.735: 4.032e9}
    settled = {0.665: 3.940e9, 0.735: 4.058e9}
    assert ring.supply_drifts(4.0e9, fast, settled) == (pytest.approx(32e6), pytest.approx(60e6), pytest.approx(60e6))
    assert ring.supply_drifts(4.0e9, settled, fast) == (pytest.approx(60e6), pytest.approx(32e6), pytest.approx(60e6))


def test_supply_drifts_take_the_larger_end_either_way():
    fast = {0.665: 3.990e9, 0.735: 4.032e9}
    assert ring.supply_drifts(4.0e9, fast, fast)[0] == pytest.approx(32e6)
    fast = {0.665: 3.968e9, 0.735: 4.010e9}
    assert ring.supply_drifts(4.0e9, fast, fast)[0] == pytest.approx(32e6)


def test_supply_drifts_reject_missing_or_garbled_runs():
    fast = {0.665: 3.970e9, 0.735: 4.032e9}
    with pytest.raises(ring.MeasurementError):
        ring.supply_drifts(4.0e9, fast, {0.735: 4.058e9})
    with pytest.raises(ring.MeasurementError):
        ring.supply_drifts(4.0e9, fast, {0.665: float("nan"), 0.735: 4.058e9})
    with pytest.raises(ring.MeasurementError):
        ring.supply_drifts(-1.0, fast, fast)


# testbench

def test_testbench_holds_the_start_or_the_preset_when_asked():
    starts = [0.0, 1e-9, 2e-9, 3e-9]
    plain = ring.testbench(5, [16] * 3, [0.7] * 3, [None] * 3, starts, nodeset=".nodeset v(xbias.a)=0.3")
    assert ".nodeset v(xbias.a)=0.3" in plain and not any(line.startswith(".ic") for line in plain)
    assert any(line.startswith("Xbias band0 band1 band2 band3 0 ") for line in plain)
    held = ring.testbench([8, 4, 6], [16] * 3, [0.7] * 3, [None] * 3, starts, preset=True, held_start=True)
    assert ".ic v(xring.n1)=0" in held and not any(line.startswith(".nodeset") for line in held)
    assert any(line.startswith("Xbias band0 band1 band2 band3 preset ") for line in held)

    # Band 8, 4, 6 is 1000, 0100, 0110: bit 3 falls at the first change, bit 2 rises there
    bit3 = next(line for line in held if line.startswith("Vband3 "))
    bit2 = next(line for line in held if line.startswith("Vband2 "))
    assert "PWL(0 0.7 1e-09 0.7 1.015e-09 0)" in bit3
    assert "PWL(0 0 1e-09 0 1.015e-09 0.7)" in bit2


# Band ends under mismatch

def test_worst_end_refuses_a_value_that_is_no_frequency():
    for bad in (float("nan"), 0.0, -3.4e9):
        with pytest.raises(ring.MeasurementError):
            ring.worst_end({1: 3.4e9, 2: bad}, max)


def test_seeded_corner_offsets_the_bias_and_the_ring_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a vss\nN1 a a vss vss nmos_slvt l=80n nfin=1\n.ends bias\n"
                       ".subckt ring a vss\nN2 a a vss vss nmos_slvt l=40n nfin=2\n.ends ring\n"
                       ".subckt cp1 a vss\nN3 a a vss vss nmos_slvt l=40n nfin=2\n.ends cp1\n")
    corner = spice.Corner("tt_0v70_25c", "tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    here, counts = ring.seeded_corner(corner, 3)
    assert counts == {"bias": 1, "ring": 1}
    text = here.netlist.read_text()
    assert text.count("delvtrand=") == 2
    assert "N3 a a vss vss nmos_slvt l=40n nfin=2\n" in text
    assert here.workdir == tmp_path / "mismatch" / "seed_3"


def test_worst_end_picks_either_way_and_refuses_a_failed_seed():
    assert ring.worst_end({1: 3.0e9, 2: 3.2e9}, max) == (3.2e9, 2)
    assert ring.worst_end({2: 3.2e9, 1: 3.0e9}, min) == (3.0e9, 1)
    with pytest.raises(ring.MeasurementError):
        ring.worst_end({1: 3.0e9, 2: None}, max)
    with pytest.raises(ring.MeasurementError):
        ring.worst_end({}, min)


# A seed's own hint

def test_held_nodes_keep_circuit_nodes_only():
    state = {"v(xbias.mf)": 0.3874, "v(iband)": 0.4, "v(vdd)": 0.735, "v(band0)": 0.735,
             "v(n.xbias.nref1_1#di)": 0.25, "i(vrail)": -4e-3}
    line = ring.held_nodes(state)
    assert line == ".ic v(xbias.mf)=0.3874 v(iband)=0.4 v(band0)=0.735"


def test_held_nodes_refuse_an_empty_or_broken_state():
    with pytest.raises(ring.MeasurementError):
        ring.held_nodes({"time": 1e-9, "v(vdd)": 0.7})
    with pytest.raises(ring.MeasurementError):
        ring.held_nodes({"v(iband)": float("nan"), "v(xbias.mf)": 0.38})


# A seed powered up from 0 V, the last try

def test_power_up_deck_ramps_the_supply_and_high_inputs_and_releases_preset():
    print("building the power-up deck of band 5, code 3")
    lines = ring.power_up_lines(5, 3, 0.7, ramp=100e-9, release=0.8e-6)
    rise = "PWL(0 0 1e-07 0.7)"
    assert f"Vdd vdd 0 {rise}" in lines
    assert "Vpreset presetsrc 0 PWL(0 0 1e-07 0.7 8e-07 0.7 8.00015e-07 0)" in lines
    assert any(line.startswith("Xbias band0 band1 band2 band3 preset ") for line in lines)

    # Band 5 is 0101: bits 0 and 2 rise, cells 1..3 stay low
    assert f"Vband0 bandsrc0 0 {rise}" in lines and f"Vband2 bandsrc2 0 {rise}" in lines
    assert "Vband1 bandsrc1 0 0.0" in lines and "Vband3 bandsrc3 0 0.0" in lines
    assert "Vb3 bsrc3 0 PWL(0 0)" in lines and f"Vb4 bsrc4 0 {rise}" in lines
    assert not any(line.startswith((".nodeset", ".ic")) for line in lines)


def test_a_failed_try_is_named_without_the_log():
    log = "Error: Transient op failed, timestep too small\n"
    assert ring.failed(spice.OperatingPointError(f"deck.sp: {log}")) == "no operating point"
    assert ring.failed(spice.SimulationError(f"deck.sp: {log}")) == "no frequency (SimulationError)"
    assert ring.failed(ring.MeasurementError("2 rising edges")) == "no frequency (MeasurementError)"
    assert "Error:" not in ring.failed(spice.SimulationError(log))
    assert "timestep" not in ring.failed(spice.OperatingPointError(log))


def test_a_seed_falls_back_to_its_own_hint_and_then_to_a_power_up(monkeypatch, tmp_path):
    print("running a seed's band end through its three tries with stand-in runs")
    tries = []
    here = type("Here", (), {"workdir": tmp_path})()
    monkeypatch.setattr(ring, "seeded_corner", lambda corner, seed: (here, {}))
    monkeypatch.setattr(ring.fitting, "bias_state", lambda *args: {"v(xbias.mf)": 0.387})

    def segments(outcomes):
        def run(corner, stem, workdir, band, codes, hint=None):
            tries.append(Path(workdir).name)
            outcome = outcomes.pop(0)
            if isinstance(outcome, Exception):
                raise outcome
            return [(outcome, 1e-3)]
        return run

    monkeypatch.setattr(ring, "power_up_frequency", lambda *args: 3.2192e9)
    monkeypatch.setattr(ring, "run_segments", segments([3.1424e9]))
    assert ring.seed_end(None, 1, 0, 0, ".nodeset v(xbias.b)=0.26") == 3.1424e9
    assert tries == ["band00_code00"]

    tries.clear()
    monkeypatch.setattr(ring, "run_segments", segments([spice.OperatingPointError("op"), 3.2173e9]))
    assert ring.seed_end(None, 5, 0, 0, ".nodeset v(xbias.b)=0.26") == 3.2173e9
    assert tries == ["band00_code00", "band00_code00_own"]

    tries.clear()
    monkeypatch.setattr(ring, "run_segments", segments([spice.OperatingPointError("op"),
                                                        ring.MeasurementError("2 rising edges")]))
    assert ring.seed_end(None, 6, 0, 0, ".nodeset v(xbias.b)=0.26") == 3.2192e9
    assert tries == ["band00_code00", "band00_code00_own"]

    # A power-up that fails too fails the seed
    def no_power_up(*args):
        raise spice.SimulationError("run ended at 4e-07 s of 8.5e-07 s")
    monkeypatch.setattr(ring, "power_up_frequency", no_power_up)
    monkeypatch.setattr(ring, "run_segments", segments([spice.OperatingPointError("op"), spice.OperatingPointError("op")]))
    with pytest.raises(spice.SimulationError):
        ring.seed_end(None, 7, 0, 0, ".nodeset v(xbias.b)=0.26")
