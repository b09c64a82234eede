"""Replica amplifier loop gain tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sdpll import replica_loop, spice
from sdpll.replica_loop import LoopError, Margin

CASES = Path(__file__).resolve().parent / "cases"


def report(name, value):
    print(f"{name}: {value}", file=sys.stderr)


def two_pole(gain, first_hz, second_hz, frequency):
    return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def two_pole_answer(gain, first_hz, second_hz):
    """Crossover and phase margin of a two-pole loop gain, solved in closed form."""
    a, b = 1 / first_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return margin, crossover


def sweep(start=1e3, stop=1e11, per_decade=100):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


# Phase margin

def test_two_pole_margin_and_crossover():
    frequency = sweep()
    for gain, first_hz, second_hz in ((1000, 1e5, 2e8), (300, 1e6, 1e9), (2000, 3e5, 3e8)):
        expected_margin, expected_crossover = two_pole_answer(gain, first_hz, second_hz)
        margin, crossover = replica_loop.phase_margin(frequency, two_pole(gain, first_hz, second_hz, frequency))
        report(f"gain {gain}, poles {first_hz:g} and {second_hz:g} Hz", f"{margin:.3f} deg at {crossover:.5g} Hz, "
               f"expected {expected_margin:.3f} deg at {expected_crossover:.5g} Hz")
        assert margin == pytest.approx(expected_margin, abs=0.05)
        assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_margin_tracks_the_second_pole():
    # 45 degrees exactly where the crossover sits on the second pole
    frequency = sweep()
    gain = 1e3
    second_hz = 1e8
    first_hz = second_hz * math.sqrt(2) / gain
    margin, crossover = replica_loop.phase_margin(frequency, two_pole(gain, first_hz, second_hz, frequency))
    report("crossover on the second pole", f"{margin:.3f} deg at {crossover:.5g} Hz")
    assert margin == pytest.approx(45.0 + math.degrees(math.atan(first_hz / second_hz)), abs=0.05)
    assert crossover == pytest.approx(second_hz, rel=2e-3)


def test_loop_with_its_feedback_sign_left_in_fails():
    frequency = sweep()
    with pytest.raises(LoopError, match="sign"):
        replica_loop.phase_margin(frequency, -two_pole(1000, 1e5, 2e8, frequency))


def test_smallest_of_several_crossings():
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    magnitude = np.array([100.0, 10.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.radians([-10.0, -80.0, -100.0, -110.0, -160.0, -170.0])
    margin, crossover = replica_loop.phase_margin(frequency, magnitude * np.exp(1j * phase))
    report("three crossings", f"{margin:.3f} deg at {crossover:.5g} Hz")
    assert margin == pytest.approx(45.0, abs=1e-9)
    assert crossover == pytest.approx(math.sqrt(1e7 * 1e8), rel=1e-9)
    reordered = np.array([-10.0, -80.0, -170.0, -175.0, -100.0, -110.0])
    margin, crossover = replica_loop.phase_margin(frequency, magnitude * np.exp(1j * np.radians(reordered)))
    share = math.log(10) / math.log(20)
    assert margin == pytest.approx(100.0 - 90.0 * share, abs=1e-9)
    assert crossover == pytest.approx(1e5 * 10 ** share, rel=1e-9)


def test_loop_that_never_reaches_unity_fails():
    frequency = sweep(1e3, 1e9)
    with pytest.raises(LoopError, match="above unity"):
        replica_loop.phase_margin(frequency, two_pole(1e6, 1e5, 1e8, frequency))
    with pytest.raises(LoopError, match="under unity"):
        replica_loop.phase_margin(frequency, two_pole(0.5, 1e5, 1e8, frequency))


def test_garbled_frequency_fails():
    frequency = sweep(1e3, 1e10, 10)
    loop = two_pole(1000, 1e5, 2e8, frequency)
    backwards = frequency.copy()
    backwards[20], backwards[21] = backwards[21], backwards[20]
    repeated = frequency.copy()
    repeated[30] = repeated[29]
    holed = frequency.copy()
    holed[5] = math.nan
    for bad in (backwards, repeated, holed, -frequency, frequency[:-1], frequency.reshape(-1, 1)):
        with pytest.raises(LoopError):
            replica_loop.phase_margin(bad, loop)
    with pytest.raises(LoopError):
        replica_loop.phase_margin(frequency, np.where(frequency > 1e6, math.inf, loop))
    with pytest.raises(LoopError):
        replica_loop.phase_margin(["a", "b", "c"], loop[:3])


# Tian's injections

def test_tian_loop_takes_out_the_gate_load():
    # A loaded by a source impedance Za into a gate impedance Zb gives A Zb / (Za + Zb)
    forward = 800 * np.exp(-1j * 0.3)
    share = 0.2 + 0.5j
    voltage_ratio = forward + share
    current_ratio = (1 + forward) / share
    loop = replica_loop.tian_loop(voltage_ratio, current_ratio)
    assert loop == pytest.approx(forward / (1 + share), rel=1e-12)
    assert replica_loop.tian_loop(voltage_ratio, 1e15) == pytest.approx(voltage_ratio, rel=1e-9)


# Worst margin

def test_worst_margin_in_either_order():
    first = Margin("cell", 0, 52.5, 1.2e9)
    second = Margin("band", 15, 81.0, 0.3e9)
    third = Margin("cell", 15, 64.0, 0.9e9)
    for order in ([first, second, third], [third, second, first], [second, first, third]):
        assert replica_loop.worst(order) is first
    assert replica_loop.worst([second, third]) is third
    assert replica_loop.worst([third, second]) is third


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(LoopError):
        replica_loop.worst([])
    with pytest.raises(LoopError):
        replica_loop.worst([Margin("cell", 0, math.nan, 1e9), Margin("band", 0, 70.0, 1e8)])


# Records and netlists

def test_garbled_loop_record_fails():
    with pytest.raises(LoopError):
        replica_loop.read_loop(CASES / "replica_loop_garbled.txt")
    with pytest.raises(LoopError):
        replica_loop.read_loop(CASES / "no_such_loop.txt")


def test_injection_finds_split_input_devices_by_gate():
    text = (CASES / "replica_bias_split.sp").read_text()
    injected, moved = replica_loop.injected_bias(text, "vcrep")
    report("devices moved to the gate side", moved)
    assert moved == 2
    bias = injected[:injected.index(".ends bias")]
    assert "Nvcin1_1 vcd vcrep_gate vctail_1 vss" in bias
    assert "Nvcin1_2 vcd vcrep_gate vctail vss nmos_slvt l=40n nfin=6" in bias
    assert "Nvcsource vcrep vcell vcmid vdd" in bias
    assert "Vloop_inject vcrep_gate vcrep dc 0 ac 1" in bias
    assert "Iloop_inject 0 vcrep dc 0 ac 0" in bias
    assert "Nother vdd vcrep vdd vdd" in injected


def test_injection_without_a_sensing_gate_fails():
    text = (CASES / "replica_bias_split.sp").read_text()
    with pytest.raises(spice.SimulationError, match="vbrep"):
        replica_loop.injected_bias(text, "vbrep")
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        replica_loop.injected_bias(text.replace(".subckt bias", ".subckt biased"), "vcrep")


def test_resized_capacitor_replaces_every_one_on_the_node():
    text = (CASES / "replica_bias_split.sp").read_text()
    sized = replica_loop.resized(text, "vcell", "2p")
    bias = sized[:sized.index(".ends bias")]
    assert "Cvcell_1" not in bias and "Cvcell_2" not in bias
    assert "Cvcell_sized vcell vdd {2p*cscale}" in bias
    assert "Cw_vcrep vcrep vss" in bias
    assert "Cother vcrep vdd 1f" in sized
    with pytest.raises(spice.SimulationError):
        replica_loop.resized(text, "vband", "12p")


def test_injection_refuses_an_instance_on_the_sensed_node():
    text = (CASES / "replica_bias_split.sp").read_text()
    text = text.replace("Nvcin2 vcell", "Xvcin3 vcd vcrep vctail vss unit_pair\nNvcin2 vcell")
    with pytest.raises(spice.SimulationError, match="Xvcin3"):
        replica_loop.injected_bias(text, "vcrep")


# Cell branches on vcell

def test_cell_branches_found_by_node():
    lines, ports = replica_loop.ring_branches((CASES / "replica_ring_branches.sp").read_text())
    names = sorted(line.split()[0] for line in lines[1:-1])
    report("branch lines", names)
    assert names == ["Cvcell_ring", "Cw_cm1", "Cw_cm2", "Nhead2", "Nsource1", "Nsource2_1", "Nsource2_2", "Nswitch1"]
    assert ports == ["b1", "b2", "iband", "vcell", "vdd", "vss"]
    assert lines[0] == ".subckt ring_branches b1 b2 iband vcell vdd vss"
    assert "Nsource2_1 iband vcell cm2 vdd pmos_slvt l=40n nfin=4" in lines
    assert lines[-1] == ".ends ring_branches"


def test_cell_branches_that_reach_the_stages_fail():
    text = (CASES / "replica_ring_branches.sp").read_text()
    with pytest.raises(spice.SimulationError, match="Cx"):
        replica_loop.ring_branches(text.replace("Crail", "Cx cm1 n1 1f\nCrail"))
    with pytest.raises(spice.SimulationError, match="gate on vcell"):
        replica_loop.ring_branches(text.replace(" vcell cm", " vcellx cm"))
    with pytest.raises(spice.SimulationError, match="no subcircuit ring"):
        replica_loop.ring_branches(text.replace(".subckt ring ", ".subckt rings "))
