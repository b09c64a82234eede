"""Synthesis of the logic in Yosys"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "logic").glob("sdpll_*.sv"))
CASES = ROOT / "tests" / "cases"
TOP = "sdpll_logic"

# Each warning that the clean logic may print, with the reason it is harmless
EXPLAINED = {
    r"^ABC: Warning: The network is combinational":
        "ABC's sequential pass (scorr) prints this for a mapped slice that holds no flip-flop",
}
WARNING = re.compile(r"warning", re.IGNORECASE)
LATCH = re.compile(r"latch", re.IGNORECASE)
LOOP = re.compile(r"found logic loop", re.IGNORECASE)
IGNORED_COUNT = re.compile(r"\b0 warnings\b")


def log(message):
    print(f"test_logic_synth: {message}", file=sys.stderr, flush=True)


def synthesise(sources, top, workdir):
    """Cell counts by type and every warning line of a generic Yosys synthesis."""
    yosys = shutil.which("yosys")
    if not yosys:
        raise RuntimeError("yosys is not on PATH")
    netlist = Path(workdir) / f"{top}.json"
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; "
              f"synth -top {top}; write_json {netlist}")
    log(f"synthesising {top} from {len(sources)} files")
    ran = subprocess.run([yosys, "-p", script], capture_output=True, text=True,
                         timeout=600, cwd=workdir)
    text = ran.stdout + ran.stderr
    if ran.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed with {ran.returncode}:\n{text[-3000:]}")
    modules = json.loads(netlist.read_text())["modules"]
    if top not in modules:
        raise RuntimeError(f"{top} is missing from the netlist")
    cells = {}
    for cell in modules[top]["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    warnings = [line.strip() for line in text.splitlines()
                if WARNING.search(line) and not IGNORED_COUNT.search(line)]
    return cells, warnings


def latches(cells, warnings):
    """Latch cells, and the logic loops that read_slang makes of an incomplete always_comb."""
    found = {kind: count for kind, count in cells.items() if LATCH.search(kind)}
    loops = sum(1 for line in warnings if LOOP.search(line))
    if loops:
        found["logic loop"] = loops
    return found


def unexplained(warnings):
    return [line for line in warnings if not any(re.search(pattern, line) for pattern in EXPLAINED)]


def test_logic_synthesises_clean(tmp_path):
    if not any(path.stem == TOP for path in SOURCES):
        pytest.fail(f"no {TOP}.sv under logic/")
    cells, warnings = synthesise(SOURCES, TOP, tmp_path)
    flops = sum(count for kind, count in cells.items() if "DFF" in kind)
    log(f"{sum(cells.values())} cells, {flops} flip-flops, {len(warnings)} warnings")
    assert flops > 500, f"only {flops} flip-flops: the logic was optimised away"
    assert not latches(cells, warnings), f"latches: {latches(cells, warnings)}"
    assert not unexplained(warnings), "unexplained warnings:\n" + "\n".join(unexplained(warnings))


def test_latch_is_found(tmp_path):
    cells, warnings = synthesise([CASES / "logic_latch.sv"], "logic_latch", tmp_path)
    assert latches(cells, warnings), f"no latch found in {cells}"
    assert unexplained(warnings), "the latch raised no warning"


def test_garbled_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        synthesise([CASES / "logic_garbled.sv"], "logic_garbled", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        synthesise([CASES / "logic_absent.sv"], "logic_absent", tmp_path)


def test_warning_filter():
    lines = ["ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
             "Warning: Replacing memory \\mem with list of registers."]
    assert unexplained(lines) == lines[1:]
    assert latches({"$_DLATCH_P_": 1, "$_DFF_P_": 3}, []) == {"$_DLATCH_P_": 1}
    assert latches({"$_DFF_PN0_": 2}, []) == {}
    assert latches({}, ["Warning: found logic loop in module x:"]) == {"logic loop": 1}
