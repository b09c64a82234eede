"""ngspice runner tests"""

import json
from pathlib import Path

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


RC_DECK = """* progress report
V1 a 0 SIN(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1p 300n 0 1p
let last = length(time) - 1
let end_time = time[last]
let end_b = v(b)[last]
print end_time end_b
quit
.endc
.end
"""


def test_run_reports_rising_times_and_ends(tmp_path):
    # Enough steps for ngspice to print its time, which it does every few thousand
    seen = []
    log = spice.run(RC_DECK, "progress", tmp_path, report=seen.append)
    assert seen, "no progress reported"
    assert all(later >= earlier for earlier, later in zip(seen, seen[1:]))
    assert 0 < seen[-1] <= 300e-9
    assert "Reference value" not in log
    watched = spice.printed(log, ["end_time", "end_b"])
    assert watched["end_time"] == pytest.approx(300e-9)

    # Check that the watched run gives the batch run's numbers
    batch = spice.printed(spice.run(RC_DECK, "batch", tmp_path / "batch"), ["end_time", "end_b"])
    assert watched == batch


def test_watched_run_without_output_fails(tmp_path):
    deck = "* no output\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "missing", tmp_path, expect=["wave.txt"], report=lambda time_s: None)


def test_watched_run_with_error_fails(tmp_path):
    deck = "* bad\nR1 a 0 1k\nX1 a b nosuchcell\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "bad", tmp_path, report=lambda time_s: None)


# Range crossings outside signoff

def test_crossing_moves_the_named_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = spice.corner_from_environment("ring", ["--corner", "ff_0v735_m40c", "--temp", "125", "--vdd", "0.665",
                                                    "--workdir", str(tmp_path)])
    assert (corner.process, corner.vdd, corner.temp, corner.rscale, corner.cscale) == ("ff", 0.665, 125.0, 0.85, 0.9)
    header = corner.header.read_text()
    assert ".temp 125" in header and ".param vdd=0.665" in header and ".param rscale=0.85" in header
    assert "7nm_FF.pm" in header

    passives = spice.corner_from_environment("model", ["--corner", "tt_0v70_25c", "--rscale", "0.85",
                                                       "--cscale", "1.1", "--workdir", str(tmp_path / "rc")])
    assert (passives.vdd, passives.temp, passives.rscale, passives.cscale) == (0.7, 25.0, 0.85, 1.1)
    assert ".param rscale=0.85" in passives.header.read_text()
    assert ".param cscale=1.1" in passives.header.read_text()


def test_crossing_names_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = spice.corner_from_environment("pump", ["--corner", "ss_0v665_125c", "--temp", "-40"])
    assert corner.workdir.name == "ss_0v665_125c_temp-40" and corner.temp == -40.0


def test_crossing_refused_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SystemExit):
        spice.corner_from_environment("ring", ["--temp", "-40"])


@pytest.mark.parametrize("argv", [["--corner", "nokit_0v70_25c"],
                                  ["--corner", "tt_0v70_25c", "--vdd", "-0.7"],
                                  ["--corner", "tt_0v70_25c", "--rscale", "0"],
                                  ["--corner", "tt_0v70_25c", "--temp", "nan"]])
def test_crossing_rejects_an_unknown_corner_or_value(tmp_path, monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        spice.corner_from_environment("ring", argv + ["--workdir", str(tmp_path)])


def test_hint_variants_cut_the_bias_hint_back_to_the_core_then_leave_it_out():
    deck = ("* deck\n.nodeset v(xbias.b)=0.49 v(xbias.vband)=0.41 v(iband)=0.4 v(xring.n1)=0.2\n"
            "R1 a 0 1k\n.end\n")
    core, bare = spice.hint_variants(deck)
    assert ".nodeset v(xbias.b)=0.49\n" in core and "vband" not in core and "iband" not in core
    assert "* bias hint left out" in bare and ".nodeset" not in bare
    assert "R1 a 0 1k" in core and "R1 a 0 1k" in bare


def test_hint_variants_leave_a_deck_without_a_bias_hint_alone():
    assert spice.hint_variants("* deck\n.nodeset v(xring.n1)=0\nR1 a 0 1k\n.end\n") == []


# ASCII raw files

CASES = Path(__file__).parent / "cases"


def test_read_raw_gives_every_vector_by_name():
    print("reading a three-point raw file")
    wave = spice.read_raw(CASES / "raw_two_nodes.txt")
    assert list(wave) == ["time", "v(a)", "v(n.xdut.m1#di)", "i(v1)"]
    assert wave["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(a)"] == pytest.approx([0.0, 0.35, 0.70])
    assert wave["i(v1)"][-1] == pytest.approx(-2e-6)


def test_read_raw_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(CASES / "raw_two_nodes_garbled.txt")
    text = (CASES / "raw_two_nodes.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n 2\t", 1)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(short)
    complex_file = tmp_path / "complex.raw"
    complex_file.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(complex_file)
    unlisted = tmp_path / "unlisted.raw"
    unlisted.write_text(text.replace("\t2\tv(n.xdut.m1#di)\tvoltage\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(unlisted)


CACHED_DECK = """* run cache
.include {include}
V1 a 0 {{level}}
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
let vb = v(b)
print vb
wrdata out.txt v(b)
quit
.endc
.end
"""


def cached_deck(tmp_path, level):
    include = tmp_path / "level.inc"
    include.write_text(f".param level={level}\n")
    return CACHED_DECK.format(include=include)


def test_cache_reuses_a_run_in_another_folder(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    deck = cached_deck(tmp_path, 2.0)
    first = spice.run(deck, "divide", tmp_path / "first", expect=["out.txt"])
    second = spice.run(deck, "divide", tmp_path / "second", expect=["out.txt"])
    # 2 V across 1k over 3k gives 1.5 V, in the log and the written file of both folders
    assert spice.printed(first, ["vb"])["vb"] == pytest.approx(1.5)
    assert second == first
    assert (tmp_path / "second" / "out.txt").read_text() == (tmp_path / "first" / "out.txt").read_text()
    assert not (tmp_path / "first" / "divide.cached").exists()
    assert (tmp_path / "second" / "divide.cached").exists()


def test_cache_misses_when_an_included_file_changes(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    deck = cached_deck(tmp_path, 2.0)
    spice.run(deck, "divide", tmp_path / "first")
    # The deck's text is the same, the included level is not: 1 V gives 0.75 V
    deck = cached_deck(tmp_path, 1.0)
    log = spice.run(deck, "divide", tmp_path / "second")
    assert spice.printed(log, ["vb"])["vb"] == pytest.approx(0.75)
    assert not (tmp_path / "second" / "divide.cached").exists()


def test_cache_keeps_no_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    deck = cached_deck(tmp_path, 2.0).replace("R2 b 0 3k", "R2 b 0 3k\nX1 a b nosuch")
    for folder in ("first", "second"):
        with pytest.raises(spice.SimulationError):
            spice.run(deck, "divide", tmp_path / folder)
    assert not list((tmp_path / "cache").glob("*/*/manifest.json"))


def test_cache_leaves_a_missing_include_to_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    deck = CACHED_DECK.format(include=tmp_path / "absent.inc")
    with pytest.raises(spice.CacheKeyError, match="missing"):
        spice.cache_key(deck, tmp_path, ())
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "divide", tmp_path / "first")
    assert not list((tmp_path / "cache").glob("*/*/manifest.json"))


CELLS = """* cells
.subckt half a b
R1 a b 1k
.ends
.subckt quarter a b
Xh1 a m half
Xh2 m b
+ half
.ends
.subckt spare a b
R1 a b {spare}
.ends
"""

CELL_DECK = """* cells deck
.include {cells}
V1 a 0 1
Xtop a 0 quarter
R2 a 0 1k
.control
op
print i(v1)
quit
.endc
.end
"""


def cell_key(tmp_path, cells):
    path = tmp_path / "cells.sp"
    path.write_text(cells)
    return spice.cache_key(CELL_DECK.format(cells=path), tmp_path, ())


def test_cache_key_follows_only_the_subcircuits_in_use(tmp_path):
    base = cell_key(tmp_path, CELLS)
    # A cell that the deck never instantiates does not count
    assert cell_key(tmp_path, CELLS.replace("{spare}", "2k")) == base
    # One that it instantiates through another, on a continuation line, does
    assert cell_key(tmp_path, CELLS.replace("R1 a b 1k", "R1 a b 2k")) != base
    # So does one that it instantiates itself, and any line outside the subcircuits
    assert cell_key(tmp_path, CELLS.replace("Xh1 a m half", "Xh1 a m half\nC1 m 0 1p")) != base
    assert cell_key(tmp_path, CELLS + ".param spare=1k\n") != base
    # The same files under another folder give the same key, whatever their comments
    other = tmp_path / "other"
    other.mkdir()
    assert cell_key(other, CELLS) == base
    assert cell_key(other, "* The cells of bench loop\n\n" + CELLS.replace("* cells", "* other")) == base


def test_cache_key_refuses_what_it_cannot_follow(tmp_path):
    for cells in (CELLS.replace(".ends\n.subckt quarter", ".subckt quarter", 1),
                  CELLS.replace("R1 a b {spare}", ".include other.sp"),
                  CELLS + ".subckt open a b\n"):
        with pytest.raises(spice.CacheKeyError):
            cell_key(tmp_path, cells)


def test_cache_off(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_ENV, "off")
    deck = cached_deck(tmp_path, 2.0)
    spice.run(deck, "divide", tmp_path / "first")
    spice.run(deck, "divide", tmp_path / "second")
    assert not (tmp_path / "second" / "divide.cached").exists()
    assert "off" in spice.cache_summary()


@pytest.mark.parametrize("damage", ["file", "manifest"])
def test_cache_entry_with_a_file_missing_is_run_again(tmp_path, monkeypatch, damage):
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    deck = cached_deck(tmp_path, 2.0)
    spice.run(deck, "divide", tmp_path / "first", expect=["out.txt"])
    [manifest] = (tmp_path / "cache").glob("*/*/manifest.json")
    if damage == "file":
        (manifest.parent / "out.txt").unlink()
    else:
        manifest.write_text("{garbled")
    log = spice.run(deck, "divide", tmp_path / "second", expect=["out.txt"])
    assert spice.printed(log, ["vb"])["vb"] == pytest.approx(1.5)
    assert not (tmp_path / "second" / "divide.cached").exists()
    # The run stored again, whole, serves the next one
    spice.run(deck, "divide", tmp_path / "third", expect=["out.txt"])
    assert (tmp_path / "third" / "divide.cached").exists()


def test_cache_key_follows_the_start_up_file(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    base = cell_key(tmp_path, CELLS)
    (init / ".spiceinit").write_text("set numdgt=10\n")
    digits = cell_key(tmp_path, CELLS)
    assert digits != base
    # The source path, which names the project's folder, does not count
    (init / ".spiceinit").write_text("set numdgt=10\nsetcs sourcepath = ( $sourcepath '/var/tmp/copy' )\n")
    assert cell_key(tmp_path, CELLS) == digits


def test_cache_key_refuses_a_relative_include(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    with pytest.raises(spice.CacheKeyError, match="relative"):
        spice.cache_key(CELL_DECK.format(cells="cells.sp"), tmp_path, ())


def test_cache_stores_only_the_runs_own_outputs(tmp_path, monkeypatch):
    # Another run in the same folder writes its own file while this one runs
    monkeypatch.setenv(spice.CACHE_ENV, str(tmp_path / "cache"))
    folder = tmp_path / "shared"
    run_ngspice = spice.run_ngspice

    def beside(deck_text, stem, workdir, expect=(), report=None):
        (Path(workdir) / "other.txt").write_text("half written by another run\n")
        return run_ngspice(deck_text, stem, workdir, expect, report)

    monkeypatch.setattr(spice, "run_ngspice", beside)
    deck = cached_deck(tmp_path, 2.0)
    spice.run(deck, "divide", folder, expect=["out.txt"])
    [manifest] = (tmp_path / "cache").glob("*/*/manifest.json")
    assert sorted(json.loads(manifest.read_text())["files"]) == ["ngspice.log", "out.txt"]
    # A reuse in that folder leaves the other run's file as it is
    (folder / "other.txt").write_text("whole\n")
    spice.run(deck, "divide", folder, expect=["out.txt"])
    assert (folder / "divide.cached").exists()
    assert (folder / "other.txt").read_text() == "whole\n"


def test_deck_outputs_reads_wrdata_and_write():
    deck = "tran 1p 1n\nwrdata wave.txt v(a)\n  write state.raw\nprint v(a)\n"
    assert spice.deck_outputs(deck, ["extra.txt"]) == ["extra.txt", "state.raw", "wave.txt"]
