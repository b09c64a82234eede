"""Held cells of the loop bench's array and the window of cells on transistors"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from sdpll import behavioural, spice  # noqa: E402
import bench_loader  # noqa: E402

bench = bench_loader.load("loop")

ARRAY = (ROOT / "circuits" / "storage_array.sp").read_text()
VDD = 0.7


def test_lengths():
    assert behavioural.length_nm("20n") == 20
    assert behavioural.length_nm("3u") == 3000
    assert behavioural.length_nm("4e-8") == pytest.approx(40)
    with pytest.raises(ValueError):
        behavioural.length_nm("long")


def test_gate_loads_of_the_test_cell():
    loads, rails = behavioural.gate_loads_ff((CASES / "held_cell.sp").read_text())
    unit = behavioural.GATE_FF_PER_FIN
    print(loads, rails)
    assert loads["upc"] == pytest.approx(2 * unit)
    assert loads["dncb"] == pytest.approx(3 * unit)
    assert loads["vbn2"] == pytest.approx(4 * unit + 150 * unit)
    assert loads["vbp2"] == pytest.approx(4 * unit)
    assert rails == {"upc": "vss", "dncb": "vdd", "vbn2": "vss", "vbp2": "vdd"}


def test_gate_loads_need_every_line():
    text = (CASES / "held_cell.sp").read_text().replace(" upc sink", " vdd sink")
    with pytest.raises(ValueError, match="upc"):
        behavioural.gate_loads_ff(text)


def test_gate_loads_need_a_size():
    text = (CASES / "held_cell.sp").read_text().replace("l=80n nfin=1", "nfin=1")
    with pytest.raises(ValueError):
        behavioural.gate_loads_ff(text)


def test_held_array_keeps_the_window():
    cell = (CASES / "held_cell.sp").read_text()
    text = behavioural.held_array(ARRAY, cell, 5, 12)
    kinds = {}
    for line in text.splitlines():
        if line.startswith("Xcell"):
            words = line.split()
            kinds[int(words[0][5:])] = words[-1]
    assert sorted(kinds) == list(range(1, 33))
    assert all(kinds[k] == "storage_cell_held_on" for k in range(1, 5))
    assert all(kinds[k] == "storage_cell" for k in range(5, 13))
    assert all(kinds[k] == "storage_cell_held_off" for k in range(13, 33))
    assert ".subckt storage_array_settle b1" in text
    assert "Rb b vss" in text and "Rb b vdd" in text


def test_held_array_refuses_a_bad_window_or_array():
    cell = (CASES / "held_cell.sp").read_text()
    with pytest.raises(ValueError):
        behavioural.held_array(ARRAY, cell, 12, 5)
    with pytest.raises(ValueError):
        behavioural.held_array(ARRAY.replace("Xcell7 ", "Xother7 "), cell, 5, 12)


def test_window_follows_the_active_cell():
    levels = np.array([0.0] * 7 + [0.4] + [VDD] * 24)
    assert bench.transistor_window(levels, VDD) == (6, 11)
    levels = np.array([0.0] * 2 + [0.3] + [VDD] * 29)
    assert bench.transistor_window(levels, VDD) == (1, 6)
    levels = np.array([0.0] * 30 + [0.2] + [VDD])
    assert bench.transistor_window(levels, VDD) == (29, 32)


def test_window_edges_must_end_at_their_rails():
    levels = np.array([0.0] * 8 + [0.3] + [VDD] * 23)
    bench.check_window(levels, (5, 12), VDD)
    moved_low = levels.copy()
    moved_low[4] = 0.08
    with pytest.raises(spice.SimulationError, match="^cell 5 ended at 0.080 V,"):
        bench.check_window(moved_low, (5, 12), VDD)
    moved_high = levels.copy()
    moved_high[11] = VDD - 0.08
    with pytest.raises(spice.SimulationError, match="^cell 12 ended at 0.620 V,"):
        bench.check_window(moved_high, (5, 12), VDD)
    both = moved_low.copy()
    both[11] = VDD - 0.08
    with pytest.raises(spice.SimulationError, match="^cell 5 .* and cell 12 "):
        bench.check_window(both, (5, 12), VDD)
    # A window at the array's ends has no held cell beyond it
    bench.check_window(np.array([0.3] + [VDD] * 31), (1, 5), VDD)


def test_pump_trims_nominal_or_from_the_table():
    from sdpll import model
    from sdpll.trim_table import TRIM_TABLE
    assert bench.pump_trims(5) == (model.CP1_NOMINAL, model.CP2_NOMINAL) == (4, 14)
    for band in (1, 5, 11):
        assert bench.pump_trims(band, table_trims=True) == tuple(TRIM_TABLE[band])
    with pytest.raises(KeyError):
        bench.pump_trims(16, table_trims=True)


# Bias of the settling run

BIAS = (ROOT / "circuits" / "bias.sp").read_text()


def names(text):
    return {line.split()[0].lower() for line in text.splitlines()[1:-1]}


def test_pump_bias_keeps_the_core_and_the_pump_references():
    kept = names(behavioural.pump_bias(behavioural.subckt_text(BIAS, "bias")))
    print("kept:", sorted(kept))
    for device in ("nref1_1", "nref6_1", "rref6_1", "npass1", "nmsrc1", "rref", "rfilt", "cfilt", "nbypass",
                   "nicp1_1", "ricp1_1", "nicp2_4", "nstart2", "ngate", "ninv"):
        assert device in kept
    for device in ("nvbsink1", "rvbsink1", "nvbsource1", "nvcsink1", "rvcsink1", "rvcbit2", "nbasesource1",
                   "nbandsource3_8", "cvband", "nbandinv0p", "rvbtail", "rvctail"):
        assert device not in kept
    assert behavioural.pump_bias(behavioural.subckt_text(BIAS, "bias")).splitlines()[0].split()[1] == "bias_pumps"


def test_pump_bias_refuses_another_block_or_a_garbled_line():
    with pytest.raises(ValueError, match="bias subcircuit"):
        behavioural.pump_bias(".subckt ring a b\nR1 a b 1k\n.ends ring")
    garbled = behavioural.subckt_text(BIAS, "bias").replace("Nicp1_1 icp1 mf sicp1_1 vss", "Nicp1_1 icp1")
    with pytest.raises(ValueError):
        behavioural.pump_bias(garbled)
    missing = "\n".join(line for line in behavioural.subckt_text(BIAS, "bias").splitlines()
                        if not line.startswith("Nicp2_"))
    with pytest.raises(ValueError, match="icp2"):
        behavioural.pump_bias(missing)


def test_rail_bias_keeps_the_rail_feeders_and_holds_mf():
    text = behavioural.rail_bias(behavioural.subckt_text(BIAS, "bias"), 0.3125)
    kept = names(text)
    for device in ("nbasesource1", "nbandsource3_8", "nvbsource1", "nvbsink1", "rvbsink1", "nvcsink1", "rvcbit2",
                   "cvband", "cvcell", "nbandinv0p", "rvbtail", "rvctail"):
        assert device in kept
    for device in ("nref1_1", "nref6_1", "npass1", "nmsrc1", "rref", "rfilt", "cfilt", "nbypass", "nicp1_1",
                   "nstart2", "ngate", "ninv"):
        assert device not in kept
    assert "Vheld_mf mf vss 0.312500" in text.splitlines()
    assert text.splitlines()[0].split()[1:3] == ["bias_rail", "band0"]


def test_rail_bias_refuses_a_garbled_line_or_no_rail_source():
    garbled = behavioural.subckt_text(BIAS, "bias").replace("Nbasesource1 iband vband bmid0 vdd", "Nbasesource1 iband")
    with pytest.raises(ValueError):
        behavioural.rail_bias(garbled, 0.3)
    cut = "\n".join(line for line in behavioural.subckt_text(BIAS, "bias").splitlines()
                    if not line.startswith(("Nbasesource", "Nbandsource", "Nvbin2", "Nvcin2")))
    with pytest.raises(ValueError, match="iband"):
        behavioural.rail_bias(cut, 0.3)
