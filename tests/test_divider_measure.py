"""Divider period counter and bench sequences"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from sdpll import measure, spice  # noqa: E402
import bench_loader  # noqa: E402

bench = bench_loader.load("divider")

PERIOD = 250e-12
DELAY = 40e-12


def synthetic_edges(moduli, extra=4):
    """VCO rising edges every PERIOD and fb edges DELAY after the edge that ends each count."""
    vco = np.arange(sum(moduli) + extra + 2) * PERIOD
    fb = PERIOD + DELAY + PERIOD * np.cumsum(np.concatenate([[0], moduli]))
    return vco, fb


def side(modulus):
    return "three cells" if modulus < 16 else "four cells"


def test_exact_sequence_counts_zero():
    moduli = [16, 14, 15, 17, 8, 31, 23, 9]
    vco, fb = synthetic_edges(moduli)
    print("counting", len(moduli), "clean periods")
    counts = measure.div_counts(vco, fb)
    assert counts.tolist() == moduli
    assert measure.miscounts(counts, moduli) == 0


def test_one_planted_period_counts_one():
    moduli = [16, 14, 15, 17, 23, 16, 15, 17]
    planted = list(moduli)
    planted[4] = 15
    vco, fb = synthetic_edges(planted)
    print("counting with period 4 planted at 15")
    assert measure.miscounts(measure.div_counts(vco, fb), moduli) == 1


def test_planted_period_in_both_directions():
    moduli = [16, 23, 16]
    for wrong in (15, 31):
        vco, fb = synthetic_edges([16, wrong, 16])
        print("planted", wrong)
        assert measure.miscounts(measure.div_counts(vco, fb), moduli) == 1


def test_swapped_edges_fail():
    moduli = [16, 14, 17]
    vco, fb = synthetic_edges(moduli)
    print("swapping fb and VCO edges")
    with pytest.raises(ValueError):
        measure.div_counts(fb, vco)
    with pytest.raises(ValueError):
        measure.div_counts(fb[1:], vco[2:-2])


def test_file_with_planted_period():
    wave = spice.read_wrdata(CASES / "divider_planted.txt", ["in", "fb"])
    vco = measure.crossings(wave["time"], wave["in"], 0.35, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], 0.35, "rise")
    counts = measure.div_counts(vco, fb)
    print("counts from file", counts.tolist())
    assert counts.tolist() == [16, 14, 16, 15, 16]
    assert measure.miscounts(counts, [16, 14, 17, 15, 16]) == 1


def test_garbled_file_raises():
    print("reading a file with a non-numeric field")
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "divider_garbled.txt", ["in", "fb"])


def test_missing_file_raises():
    with pytest.raises(OSError):
        spice.read_wrdata(CASES / "divider_absent.txt", ["in", "fb"])


def test_bad_edges_raise():
    vco, fb = synthetic_edges([16, 16])
    for bad_vco, bad_fb in ((vco, fb[:1]), (vco, fb[::-1]), ([], fb), (vco, [fb[0], np.nan])):
        with pytest.raises(ValueError):
            measure.div_counts(bad_vco, bad_fb)


def test_control_words_follow_launch_edges():
    period = 1.0
    moduli = [14, 17, 15]
    launches = bench.launch_times(0.0, moduli, period)
    print("launch edges", launches)
    assert launches.tolist() == [0.0, 16.0, 30.0]
    points = bench.control_pwl(moduli, launches, period)
    assert [round(t, 3) for t, v in points["ext"][1:]] == [1.5, 1.5, 17.5, 17.5, 31.5, 31.5]
    assert [v for t, v in points["ext"]] == [0, 0, 1, 1, 0, 0, 1]
    assert [v for t, v in points["p0"]] == [0, 0, 1]


def test_control_words_of_the_extremes():
    moduli = [8, 31, 24, 23]
    points = bench.control_pwl(moduli, bench.launch_times(0.0, moduli, 1.0), 1.0)
    finals = {name: [v for t, v in values][-1] for name, values in points.items()}
    print("last word", finals)
    assert finals == {"p0": 1, "p1": 1, "p2": 1, "p3": 0, "ext": 0}
    assert [v for t, v in points["p3"]] == [0, 0, 1, 1, 0]


def predecessors(sequence):
    return list(zip([bench.IDLE_MODULUS] + list(sequence[:-1]), sequence))


def test_fixed_sequence_crosses_the_ext_boundary():
    pairs = predecessors(bench.FIXED_SEQUENCE)
    print(len(bench.FIXED_SEQUENCE), "moduli,", sum(bench.FIXED_SEQUENCE), "VCO periods")
    for target in range(8, 32):
        sides = {side(before) for before, after in pairs if after == target}
        assert sides == {"three cells", "four cells"}, target
    assert set(bench.FIXED_SEQUENCE) == set(range(8, 32))


def runs_below_16(sequence):
    """(length, next modulus) of every run of 8..15, counted from idle at 16."""
    runs, length = [], 0
    for modulus in sequence:
        if modulus < 16:
            length += 1
        elif length:
            runs.append((length, modulus))
            length = 0
    return runs


def test_fixed_sequence_ends_odd_and_even_runs_both_ways():
    kinds = {(length % 2, after) for length, after in runs_below_16(bench.FIXED_SEQUENCE)}
    print("run parity and next modulus", sorted(kinds))
    assert {(0, 16), (0, 17), (1, 16), (1, 17)} <= kinds


def test_top_sequence_crosses_both_ways():
    pairs = predecessors(bench.TOP_SEQUENCE)
    kinds = {(side(before), side(after)) for before, after in pairs}
    print("top sequence changes", sorted(kinds))
    assert ("three cells", "four cells") in kinds and ("four cells", "three cells") in kinds
    assert min(bench.TOP_SEQUENCE) == 8 and max(bench.TOP_SEQUENCE) == 31


def test_top_frequency_per_corner():
    for process, ghz in (("ff", 9.0864), ("tt", 7.158), ("ss", 5.754)):
        corner = spice.Corner(f"{process}_corner", process, 0.7, 25, 1, 1, None, None, Path("."))
        print(process, bench.top_frequency(corner) / 1e9)
        assert bench.top_frequency(corner) == pytest.approx(ghz * 1e9, rel=1e-4)


def test_options():
    assert bench.options([]).mash_cycles == bench.MASH_CYCLES
    assert bench.options(["--mash-cycles", "1000", "--corner", "tt_0v70_25c"]).mash_cycles == 1000
    for bad in (["--mash-cycles", "-1"], ["--mash-cycles", "many"], ["--max-step-ps", "0"]):
        with pytest.raises(SystemExit):
            bench.options(bad)


def run_main(monkeypatch, tmp_path, counter, argv=(), process="tt", steps=None):
    corner = spice.Corner(f"{process}_corner", process, 0.7, 25, 1, 1, None, None, tmp_path)
    runs = []

    def fake_run(corner, name, moduli, frequency, step):
        runs.append((name, frequency))
        if steps is not None:
            steps[name] = step
        return np.array(counter(name, list(moduli)))

    monkeypatch.setattr(bench.spice, "corner_from_environment", lambda bench_name: corner)
    monkeypatch.setattr(bench, "run_sequence", fake_run)
    monkeypatch.setattr(sys, "argv", ["divider.py", *argv])
    return bench.main(), runs


def figures_of(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


def test_clean_run_prints_every_figure(monkeypatch, tmp_path, capsys):
    status, runs = run_main(monkeypatch, tmp_path, lambda name, moduli: moduli)
    figures = figures_of(capsys.readouterr().out)
    print(figures)
    assert status == 0
    assert sorted(name for name, frequency in runs) == ["fixed_1", "fixed_2", "fixed_3", "top"]
    assert dict(runs)["top"] == pytest.approx(7.158e9)
    assert figures["miscounts"] == "0"
    assert figures["mash_cycles"] == str(bench.MASH_CYCLES)
    assert figures["cycles_checked"] == str(len(bench.FIXED_SEQUENCE) + bench.MASH_CYCLES
                                            + len(bench.TOP_SEQUENCE))
    assert "cpu_s" in figures


def test_top_miscount_reaches_the_judged_figure(monkeypatch, tmp_path, capsys):
    def counter(name, moduli):
        return [m - 8 if name == "top" and m >= 24 else m for m in moduli]

    status, runs = run_main(monkeypatch, tmp_path, counter)
    figures = figures_of(capsys.readouterr().out)
    print(figures)
    assert status == 0
    expected = sum(m >= 24 for m in bench.TOP_SEQUENCE)
    assert figures["top_miscounts"] == str(expected)
    assert figures["miscounts"] == str(expected)


def test_miscounts_at_4ghz_are_kept_apart(monkeypatch, tmp_path, capsys):
    def counter(name, moduli):
        counts = list(moduli)
        if name == "fixed_1":
            counts[2] -= 8
        if name == "fixed_2":
            counts[0] += 1
        if name == "fixed_3":
            counts[-1] += 1
        return counts

    status, runs = run_main(monkeypatch, tmp_path, counter)
    figures = figures_of(capsys.readouterr().out)
    print(figures)
    assert (figures["fixed_miscounts"], figures["mash_miscounts"]) == ("2", "1")
    assert figures["miscounts"] == "3"
    assert figures["top_cycles_checked"] == str(len(bench.TOP_SEQUENCE))


def test_split_keeps_every_change():
    for parts in (2, 3, 4):
        pieces = bench.split_fixed(bench.FIXED_SEQUENCE, parts=parts)
        print(parts, [len(piece) for piece in pieces], [sum(piece) for piece in pieces])
        assert len(pieces) == parts
        pairs = set()
        for piece in pieces:
            pairs |= set(zip(piece, piece[1:]))
        assert pairs == set(zip(bench.FIXED_SEQUENCE, bench.FIXED_SEQUENCE[1:]))
        joined = pieces[0] + [m for piece in pieces[1:] for m in piece[1:]]
        assert joined == bench.FIXED_SEQUENCE
        for before, after in zip(pieces, pieces[1:]):
            assert before[-1] == after[0] >= bench.IDLE_MODULUS
        share = sum(bench.FIXED_SEQUENCE) / parts
        assert all(abs(sum(piece) - share) <= 2 * 31 for piece in pieces)


def test_split_balances_the_tail():
    tail = [16] * 12
    pieces = bench.split_fixed(bench.FIXED_SEQUENCE, tail, parts=3)
    lengths = [sum(piece) for piece in pieces[:-1]] + [sum(pieces[-1]) + sum(tail)]
    share = (sum(bench.FIXED_SEQUENCE) + sum(tail)) / 3
    print(lengths, share)
    assert all(abs(length - share) <= 2 * 31 for length in lengths)
    assert len(pieces[-1]) < len(bench.split_fixed(bench.FIXED_SEQUENCE, parts=3)[-1])


def test_split_needs_a_long_modulus():
    with pytest.raises(ValueError):
        bench.split_fixed([8, 9, 10, 11, 12])
    with pytest.raises(ValueError):
        bench.split_fixed([8, 16, 9, 10], parts=3)


def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def counter(name, moduli):
        raise spice.SimulationError("run ended at 1e-9 s of 3e-7 s")

    status, runs = run_main(monkeypatch, tmp_path, counter)
    print("status", status)
    assert status != 0
    assert "miscounts" not in capsys.readouterr().out


def test_short_count_exits_non_zero(monkeypatch, tmp_path, capsys):
    status, runs = run_main(monkeypatch, tmp_path, lambda name, moduli: moduli[:-1])
    print("status", status)
    assert status != 0


def test_record_holds_the_result(tmp_path):
    corner = spice.Corner("tt_0v70_25c", "tt", 0.7, 25, 1, 1, None, None, tmp_path)
    figures = {"miscounts": 3, "cycles_checked": 1069, "mash_cycles": 1000, "top_ghz": "7.158"}
    path = tmp_path / "records" / "divider-full-tt_0v70_25c.txt"
    bench.write_record(path, corner, figures, 101.26, 52.0)
    lines = dict(line.split(" = ", 1) for line in path.read_text().splitlines())
    print(lines)
    assert lines["command"].startswith("python3 ")
    assert lines["corner"] == "tt_0v70_25c"
    assert lines["bench"].startswith("benches/divider.py at commit ")
    assert (lines["miscounts"], lines["cycles_checked"]) == ("3", "1069")
    assert lines["cpu_minutes"] == "101.3"


def fake_wave(tstop):
    time = np.linspace(0.0, tstop, 4001)
    square = 0.7 * (np.sin(2 * np.pi * 4e9 * time) > 0)
    return {"time": time, "in": square, "fb": 0.7 * (np.sin(2 * np.pi * 0.25e9 * time) > 0)}


def test_stall_reruns_once_on_half_the_step(monkeypatch, tmp_path):
    corner = spice.Corner("ff_0v735_m40c", "ff", 0.735, -40, 1, 1, None, None, tmp_path)
    steps = []

    def fake_run(text, stem, workdir, expect=()):
        steps.append(float(text.split(".tran ")[1].split()[3]))
        if len(steps) == 1:
            raise spice.SimulationError("TRAN:  Timestep too small; time = 6.088e-09, timestep = 1e-23")

    monkeypatch.setattr(bench.spice, "deck", lambda corner, title, body, parents: body)
    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path, names: fake_wave(20e-9))
    vco, fb = bench.simulate(corner, "fixed", 4e9, 5e-12, bench.control_pwl([], [], 250e-12), 20e-9)
    print("steps", steps, "fb edges", fb.size)
    assert steps == [5e-12, 2.5e-12]
    assert vco.size == 80 and fb.size == 5


def test_second_stall_fails(monkeypatch, tmp_path):
    corner = spice.Corner("ff_0v735_m40c", "ff", 0.735, -40, 1, 1, None, None, tmp_path)

    def fake_run(text, stem, workdir, expect=()):
        raise spice.SimulationError("TRAN:  Timestep too small; time = 1e-09, timestep = 1e-23")

    monkeypatch.setattr(bench.spice, "deck", lambda corner, title, body, parents: body)
    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        bench.simulate(corner, "fixed", 4e9, 5e-12, bench.control_pwl([], [], 250e-12), 20e-9)


def test_step_at_4ghz_by_corner(monkeypatch, tmp_path, capsys):
    for process, expected in (("tt", 5e-12), ("ss", 5e-12), ("ff", 2.5e-12)):
        steps = {}
        status, runs = run_main(monkeypatch, tmp_path, lambda name, moduli: moduli, process=process,
                                steps=steps)
        print(process, steps)
        assert status == 0
        assert steps["fixed_1"] == pytest.approx(expected, rel=1e-9, abs=0)
        assert steps["top"] != pytest.approx(expected, rel=1e-3, abs=0)
    steps = {}
    run_main(monkeypatch, tmp_path, lambda name, moduli: moduli, argv=["--max-step-ps", "4"],
             process="ff", steps=steps)
    assert steps["fixed_2"] == pytest.approx(4e-12, rel=1e-9, abs=0)
