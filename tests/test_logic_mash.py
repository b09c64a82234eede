"""MASH and triangle RTL in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdpll.mash import control_word, frac_word, mash11  # noqa: E402

SOURCES = [
    ROOT / "logic" / "sdpll_mash.sv",
    ROOT / "logic" / "sdpll_triangle.sv",
    ROOT / "logic" / "tb" / "tb_mash_triangle.sv",
]
CHECKS = 21
DUMP_CYCLES = 2000
DUMP_FRAC = 0.96
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")


def log(message):
    print(f"test_logic_mash: {message}", file=sys.stderr, flush=True)


def summary(text):
    """(passed, failed) from the one closing line of the testbench."""
    found = [SUMMARY.fullmatch(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    return int(found[0].group(1)), int(found[0].group(2))


def read_dump(path, cycles):
    """(p, ext) pairs written by the testbench, exactly `cycles` of them."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ValueError(f"line {number} of {path} is not 'p ext': {line!r}")
        p, ext = int(fields[0]), int(fields[1])
        if p > 15 or ext > 1:
            raise ValueError(f"line {number} of {path} is out of range: {line!r}")
        words.append((p, ext))
    if len(words) != cycles:
        raise ValueError(f"{path} holds {len(words)} cycles, expected {cycles}")
    return words


def reference(frac, cycles):
    """(p, ext) of the Python MASH for a constant fraction."""
    return [control_word(15 + int(offset)) for offset in mash11([frac_word(frac)] * cycles)]


def first_difference(actual, expected):
    """Index of the first cycle that differs, or None when the lists agree."""
    if len(actual) != len(expected):
        return min(len(actual), len(expected))
    for index, (got, want) in enumerate(zip(actual, expected)):
        if got != want:
            return index
    return None


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    # Find the tools
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH")
    for source in SOURCES:
        if not source.is_file():
            pytest.fail(f"missing source {source}")

    workdir = tmp_path_factory.mktemp("logic_mash")
    image = workdir / "tb_mash_triangle.vvp"
    dump = workdir / "mash_096.txt"

    # Compile
    log(f"compiling {len(SOURCES)} files with {iverilog}")
    built = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=300,
    )
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")

    # Run on one core
    log("running the testbench")
    ran = subprocess.run(
        [vvp, "-n", str(image), f"+mash_dump={dump}"],
        capture_output=True, text=True, timeout=600, cwd=workdir,
    )
    for line in ran.stdout.splitlines():
        if line.startswith(("PASS", "FAIL")) or SUMMARY.fullmatch(line.strip()):
            log(line)
    return ran, dump


def test_testbench_passes(simulation):
    ran, _ = simulation
    passed, failed = summary(ran.stdout)
    assert ran.returncode == 0, f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}"
    assert failed == 0, ran.stdout
    assert passed == CHECKS, f"{passed} checks passed, expected {CHECKS}:\n{ran.stdout}"


def test_rtl_matches_reference(simulation):
    _, dump = simulation
    if not dump.is_file():
        pytest.fail(f"the testbench wrote no {dump}")
    actual = read_dump(dump, DUMP_CYCLES)
    expected = reference(DUMP_FRAC, DUMP_CYCLES)
    index = first_difference(actual, expected)
    log(f"compared {len(actual)} cycles at frac {DUMP_FRAC} with the Python MASH")
    assert index is None, f"cycle {index}: RTL {actual[index]}, reference {expected[index]}"


# Parser and comparison

def test_summary_reads_closing_line():
    assert summary("PASS a: x\n19 passed, 0 failed\n") == (19, 0)
    assert summary("3 passed, 2 failed") == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "PASS a: x\n",
    "19 passed, 0 failed\n19 passed, 0 failed\n",
    "19 passed, 0 failed and more\n",
    "passed, failed\n",
])
def test_summary_rejects_bad_output(text):
    with pytest.raises(ValueError):
        summary(text)


def test_dump_reader(tmp_path):
    path = tmp_path / "dump.txt"
    path.write_text("7 1\n1 0\n0 0\n")
    assert read_dump(path, 3) == [(7, 1), (1, 0), (0, 0)]
    with pytest.raises(ValueError):
        read_dump(path, 4)


@pytest.mark.parametrize("text", ["7 1\n1\n0 0\n", "7 1\nx 0\n0 0\n", "7 1\n1 2\n0 0\n", "7 1\n16 0\n0 0\n"])
def test_dump_reader_rejects_garbled(tmp_path, text):
    path = tmp_path / "dump.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_dump(path, 3)


def test_dump_reader_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_dump(tmp_path / "absent.txt", 3)


def test_reference_known_start():
    # Start of the sequence at 0.96 from zero state: 15, 17, 16, 16, 16, 16, 15, 17
    assert reference(0.96, 8) == [(7, 1), (1, 0), (0, 0), (0, 0), (0, 0), (0, 0), (7, 1), (1, 0)]


def test_comparison_finds_a_changed_cycle():
    expected = reference(DUMP_FRAC, 50)
    assert first_difference(list(expected), expected) is None
    for index in (0, 17, 49):
        changed = list(expected)
        changed[index] = (6, 1) if changed[index] != (6, 1) else (7, 1)
        assert first_difference(changed, expected) == index
    assert first_difference(expected[:-1], expected) == 49
