"""ngspice runner tests"""

import numpy as np
import pytest

from sdpll import spice


def wave_to(t_end):
    return {"time": np.linspace(0.0, t_end, 101)}


def test_check_end_full_run():
    spice.check_end(wave_to(10e-9), 10e-9, 2e-12)


def test_check_end_within_one_step():
    spice.check_end(wave_to(10e-9 - 1.5e-12), 10e-9, 2e-12)


def test_check_end_short_run_fails():
    # Two steps short must fail, however small against tstop
    with pytest.raises(spice.SimulationError):
        spice.check_end(wave_to(1e-6 - 4e-12), 1e-6, 2e-12)


def test_check_end_empty_or_bad_step():
    with pytest.raises(spice.SimulationError):
        spice.check_end({"time": np.array([])}, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        spice.check_end(wave_to(1e-9), 1e-9, 0.0)


def test_progress_stops_pairs_each_stop():
    stops, resumes = spice.progress_stops([1e-9, 2e-9], ["one", "two"])
    assert stops == ["stop when time = 1.000000000e-09", "stop when time = 2.000000000e-09"]
    assert resumes == ["echo progress one", "resume", "echo progress two", "resume"]


def test_progress_stops_rejects_bad_lists():
    with pytest.raises(ValueError):
        spice.progress_stops([2e-9, 1e-9], ["late", "early"])
    with pytest.raises(ValueError):
        spice.progress_stops([1e-9], ["one", "two"])


def test_run_reports_progress_and_ends(tmp_path):
    # An RC deck paused twice must report both stops in order and still reach its end
    stops, resumes = spice.progress_stops([10e-9, 20e-9], ["10 ns", "20 ns"])
    deck = "\n".join([
        "* progress report",
        "V1 a 0 SIN(0 1 1g)",
        "R1 a b 1k",
        "C1 b 0 1p",
        ".control",
        "set num_threads=1",
        *stops,
        "tran 10p 30n 0 10p",
        *resumes,
        "wrdata wave.txt v(b)",
        "quit",
        ".endc",
        ".end",
    ])
    seen = []
    spice.run(deck, "progress", tmp_path, expect=["wave.txt"], report=seen.append)
    assert seen == ["10 ns", "20 ns"]
    wave = spice.read_wrdata(tmp_path / "wave.txt", ["b"])
    spice.check_end(wave, 30e-9, 10e-12)


def test_run_without_output_fails(tmp_path):
    deck = "* no output\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "missing", tmp_path, expect=["wave.txt"], report=lambda line: None)
