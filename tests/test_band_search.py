"""Band search replay, trial counts and RTL parameters"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdpll import band_search as search  # noqa: E402
from sdpll import rtl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SOURCES = [ROOT / "logic" / "sdpll_band_search.sv", ROOT / "logic" / "tb" / "tb_band_search.sv"]
TARGET = 256
RATIO = 16
BAND_LINE = re.compile(r"band (\d+) cycle (\d+)")
DONE_LINE = re.compile(r"done band (\d+) fail ([01]) cycle (\d+)")

# Counts a band over 256 reference cycles, for the replay against the RTL
TABLES = {
    "typical": [180, 190, 200, 210, 230, 245, 262, 276, 291, 305, 320, 334, 348, 362, 376, 390],
    "fast": [300 + 10 * band for band in range(16)],
    "slow": [100 + 5 * band for band in range(16)],
    "kept_last_bit": [200, 210, 220, 230, 240, 250, 253, 259, 270, 280, 290, 300, 310, 320, 330, 340],
    "at_target": [200, 210, 220, 230, 256, 262, 270, 280, 290, 300, 310, 320, 330, 340, 350, 360],
}


def log(message):
    print(f"test_band_search: {message}", file=sys.stderr, flush=True)


def replay(table):
    """Bands measured and chosen by the Python replay against a table of settled counts."""
    trials = []
    band = search.next_trial(trials, TARGET)
    while band is not None:
        trials.append((band, table[band]))
        band = search.next_trial(trials, TARGET)
    return [band for band, _ in trials], search.chosen_band(trials, TARGET)


def read_rtl(text):
    """Bands measured, band chosen and the cycle of each measured band's change from the testbench."""
    changes = [(int(band), int(cycle)) for band, cycle in BAND_LINE.findall(text)]
    done = DONE_LINE.findall(text)
    if len(done) != 1 or not changes or "error" in text:
        raise ValueError(f"testbench output without one result:\n{text}")
    chosen, _, end = (int(field) for field in done[0])
    times = [cycle for _, cycle in changes] + [end]

    # A band held for a whole trial was measured; the last change only sets the result
    measured = [(band, cycle) for (band, cycle), after in zip(changes, times[1:]) if after - cycle >= 320]
    return [band for band, _ in measured], chosen, [cycle for _, cycle in measured]


# Replay

def test_replay_typical():
    bands, chosen = replay(TABLES["typical"])
    assert bands == [8, 4, 6, 5, 6]
    assert chosen == 6


def test_replay_fast_tries_band_zero():
    assert replay(TABLES["fast"]) == ([8, 4, 2, 1, 0], 0)


def test_replay_slow_ends_at_the_top():
    assert replay(TABLES["slow"]) == ([8, 12, 14, 15], 15)


def test_replay_count_at_target_keeps_the_bit():
    assert replay(TABLES["at_target"])[0][:2] == [8, 4]
    assert search.next_trial([(8, 256)], TARGET) == 12
    assert search.next_trial([(8, 256.01)], TARGET) == 4


def test_replay_nearer_band_in_both_orders():
    done = [(8, 300), (4, 250), (6, 270), (5, 255)]
    assert search.next_trial(done, TARGET) == 6
    assert search.chosen_band(done + [(6, 258)], TARGET) == 5
    assert search.chosen_band(done[:3] + [(5, 250), (6, 257)], TARGET) == 6


def test_replay_refuses_a_wrong_band_or_an_extra_trial():
    with pytest.raises(search.CountError):
        search.next_trial([(8, 300), (5, 250)], TARGET)
    with pytest.raises(search.CountError):
        search.chosen_band([(8, 200), (12, 200), (14, 200), (15, 200), (15, 200)], TARGET)
    with pytest.raises(search.CountError):
        search.chosen_band([(8, 300)], TARGET)
    with pytest.raises(search.CountError):
        search.next_trial([(8, float("nan"))], TARGET)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH")
    workdir = tmp_path_factory.mktemp("band_search")
    image = workdir / "tb_band_search.vvp"
    log("compiling the band search and its testbench")
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")

    def run(table):
        path = workdir / "counts.txt"
        path.write_text("\n".join(str(count) for count in table) + "\n")
        ran = subprocess.run([vvp, "-n", str(image), f"+counts={path}"], capture_output=True,
                             text=True, timeout=300, cwd=workdir)
        if ran.returncode != 0:
            pytest.fail(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
        return ran.stdout

    return run


@pytest.mark.parametrize("name", sorted(TABLES))
def test_replay_matches_rtl(testbench, name):
    measured, chosen, starts = read_rtl(testbench(TABLES[name]))
    log(f"{name}: RTL measured bands {measured}, chose {chosen}")
    assert (measured, chosen) == replay(TABLES[name])

    # A trial lasts SETTLE + MEASURE cycles, and the neighbour trial starts one cycle later
    gaps = list(np.diff(starts[1:]))
    expected = [320] * min(2, len(gaps)) + ([321] if len(measured) == 5 else [])
    assert gaps == expected


def test_rtl_reader_rejects_garbled_output():
    with pytest.raises(ValueError):
        read_rtl("band 8 cycle 7\n")
    with pytest.raises(ValueError):
        read_rtl("band 8 cycle 7\nerror: no result after 4000 cycles\n")
    with pytest.raises(ValueError):
        read_rtl((CASES / "band_search_garbled.txt").read_text())


# Counts

def chirp_edges(f0, slope, stop):
    """Rising edges of a ring whose frequency is f0 + slope t, from 0 to past stop."""
    total = f0 * stop + slope * stop ** 2 / 2
    cycles = np.arange(0, int(total) + 3, dtype=float)
    if slope == 0:
        return cycles / f0
    return (-f0 + np.sqrt(f0 ** 2 + 2 * slope * cycles)) / slope


def test_cycles_known_answer():
    edges = chirp_edges(4e9, 0.0, 1e-6)
    assert search.cycles(edges, 100e-9, 600e-9) == pytest.approx(2000.0, abs=1e-6)
    assert search.cycles(edges, 100.1e-9, 100.2e-9) == pytest.approx(0.4, abs=1e-6)


def test_full_window_count_known_answer():
    edges = chirp_edges(4e9, 2e14, 1.4e-6)
    start, stop = 250e-9, 1.274e-6
    exact = (4e9 * (stop - start) + 2e14 * (stop ** 2 - start ** 2) / 2) / RATIO
    found = search.window_count(edges, start, stop, RATIO, 50e-9, 0.05)
    assert found["count"] == pytest.approx(exact, abs=2e-3)
    assert found["carried"] == 0.0

    # A divider of 8 doubles the count, and a ring twice as fast doubles it
    assert search.window_count(edges, start, stop, 8, 50e-9, 0.05)["count"] == pytest.approx(2 * exact, abs=4e-3)
    fast = search.window_count(chirp_edges(8e9, 4e14, 1.4e-6), start, stop, RATIO, 50e-9, 0.05)
    assert fast["count"] == pytest.approx(2 * exact, abs=4e-3)


def test_carried_count_known_answer():
    f0 = 4.096e9
    start, stop = 244e-9, 1.268e-6
    edges = chirp_edges(f0, 0.0, 450e-9)
    found = search.window_count(edges[edges <= 450e-9], start, stop, RATIO, 50e-9, 0.05)
    assert found["count"] == pytest.approx(f0 * (stop - start) / RATIO, abs=1e-3)
    assert found["count"] == pytest.approx(262.144, abs=1e-3)
    assert found["drift"] == pytest.approx(0.0, abs=1e-3)
    assert found["frequency"] == pytest.approx(f0, rel=1e-7)


def test_carried_drift_sign_and_size():
    start, stop, until = 244e-9, 1.268e-6, 450e-9
    for slope in (+2e12, -2e12):
        edges = chirp_edges(4e9, slope, until)
        found = search.window_count(edges[edges <= until], start, stop, RATIO, 50e-9, 0.05)
        rest = stop - edges[edges <= until][-1]
        assert np.sign(found["drift"]) == np.sign(slope)
        assert found["drift"] == pytest.approx(slope * rest ** 2 / 2 / RATIO, rel=1e-3)
        exact = (4e9 * (stop - start) + slope * (stop ** 2 - start ** 2) / 2) / RATIO
        assert found["count"] + found["drift"] == pytest.approx(exact, abs=2e-3)


def test_carried_count_refuses_a_moving_ring():
    until = 450e-9
    edges = chirp_edges(4e9, 1e13, until)
    with pytest.raises(search.CountError, match="still moves"):
        search.window_count(edges[edges <= until], 244e-9, 1.268e-6, RATIO, 50e-9, 0.05)


def test_trial_above_and_below_settled():
    until = 450e-9
    settled, _ = search.settled_frequency(chirp_edges(4e9, 0.0, 400e-9), 50e-9, 1.024e-6, RATIO, 0.05)
    for offset, sign in ((+1e6, +1), (-1e6, -1)):
        edges = chirp_edges(4e9 + offset, 0.0, until)
        count = search.window_count(edges[edges <= until], 244e-9, 1.268e-6, RATIO, 50e-9, 0.05)["count"]
        difference = count - settled * 1.024e-6 / RATIO
        assert np.sign(difference) == sign
        assert abs(difference) == pytest.approx(1e6 * 1.024e-6 / RATIO, rel=1e-4)


def test_settled_frequency_refuses_a_moving_run():
    with pytest.raises(search.CountError, match="settled run"):
        search.settled_frequency(chirp_edges(4e9, 1e13, 400e-9), 50e-9, 1.024e-6, RATIO, 0.05)


@pytest.mark.parametrize("edges", [
    None,
    [],
    [1e-9],
    [1e-9, 2e-9, float("nan"), 4e-9],
    [1e-9, 3e-9, 2e-9, 4e-9],
    "edges",
])
def test_counts_refuse_garbled_edges(edges):
    with pytest.raises(search.CountError):
        search.cycles(edges, 1e-9, 2e-9)


def test_counts_refuse_windows_outside_the_edges():
    edges = chirp_edges(4e9, 0.0, 1e-6)
    with pytest.raises(search.CountError):
        search.cycles(edges, -1e-9, 100e-9)
    with pytest.raises(search.CountError):
        search.cycles(edges, 200e-9, 100e-9)
    with pytest.raises(search.CountError):
        search.window_count(edges[edges <= 270e-9], 244e-9, 1.268e-6, RATIO, 50e-9, 0.05)
    with pytest.raises(search.CountError):
        search.end_frequency(edges[:5], 50e-9)


# RTL parameters

def test_parameters_of_the_logic():
    assert rtl.parameter(rtl.SEQUENCER, "PRESET_CYCLES") == 640
    assert rtl.parameter(rtl.BAND_SEARCH, "SETTLE") == 64
    assert rtl.parameter(rtl.BAND_SEARCH, "MEASURE") == 256


def test_parameter_refuses_missing_garbled_or_overridden(tmp_path):
    with pytest.raises(rtl.ParameterError):
        rtl.parameter(tmp_path / "absent.sv", "PRESET_CYCLES", top=None)
    with pytest.raises(rtl.ParameterError):
        rtl.parameter(rtl.SEQUENCER, "PRESET_LENGTH")
    with pytest.raises(rtl.ParameterError, match="not a decimal"):
        rtl.parameter(CASES / "logic_parameters_garbled.sv", "PRESET_CYCLES", top=None)
    with pytest.raises(rtl.ParameterError, match="2 times"):
        rtl.parameter(CASES / "logic_parameters_garbled.sv", "SETTLE", top=None)
    with pytest.raises(rtl.ParameterError, match="0 times"):
        rtl.parameter(CASES / "logic_parameters_garbled.sv", "MEASURE", top=None)
    with pytest.raises(rtl.ParameterError, match="overrides"):
        rtl.parameter(rtl.BAND_SEARCH, "COUNT_WIDTH")


def step_edges(before, after, step_at, stop):
    """Rising edges of a ring that jumps from before to after (Hz) at step_at."""
    first = np.arange(0.0, step_at, 1 / before)
    second = first[-1] + 1 / before + np.arange(0.0, stop - step_at, 1 / after)
    return np.concatenate([first, second])


def test_settling_time_of_a_step_and_of_a_settled_ring():
    edges = step_edges(3.9e9, 4.0e9, 30e-9, 200e-9)

    # The step comes 20 ns after start, and the block that holds it ends within 5 ns of it
    assert 20e-9 <= search.settling_time(edges[edges > 10e-9], 10e-9, 4.0e9, 0.5e6, 5e-9) <= 25e-9
    assert search.settling_time(edges[edges > 40e-9], 40e-9, 4.0e9, 0.5e6, 5e-9) == 0.0

    # A final frequency off by twice the tolerance never settles
    assert search.settling_time(edges[edges > 40e-9], 40e-9, 4.001e9, 0.5e6, 5e-9) > 150e-9


def test_settling_time_from_the_first_edge():
    edges = 3.648355e-12 + np.arange(0.0, 400e-9, 1 / 4.0e9)
    assert search.settling_time(edges, edges[0], 4.0e9, 0.5e6, 5e-9) == 0.0
    assert search.settling_time(edges, 0.0, 4.0e9, 0.5e6, 5e-9) == 0.0


def test_settling_time_refuses_garbled_input():
    edges = step_edges(3.9e9, 4.0e9, 30e-9, 200e-9)
    with pytest.raises(search.CountError):
        search.settling_time(edges, 0.0, float("nan"), 0.5e6, 5e-9)
    with pytest.raises(search.CountError):
        search.settling_time(edges[edges > 100e-9], 10e-9, 4.0e9, 0.5e6, 5e-9)
    with pytest.raises(search.CountError):
        search.settling_time(edges[edges < 8e-9], 0.0, 4.0e9, 0.5e6, 5e-9)
