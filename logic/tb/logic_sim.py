"""Icarus runs of sdpll_logic under cocotb"""

import json
import math
import shutil
import sys
from pathlib import Path

TESTBENCH = Path(__file__).resolve().parent
LOGIC = TESTBENCH.parent
TOP = "sdpll_logic"
RESULTS_VARIABLE = "SDPLL_LOGIC_RESULTS"
BANDS = 16
COLD_START = "cold_start"
STAGES = ("search", "lock")


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted(LOGIC.glob("sdpll_*.sv"))
    if not any(path.stem == TOP for path in found):
        raise BenchError(f"no {TOP}.sv under {LOGIC}")
    return found


def build(workdir, log):
    """Compile the logic in Icarus under workdir/sim_build and return the cocotb runner."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")

    # The runner hands its own sys.path to the simulator's Python
    if str(TESTBENCH) not in sys.path:
        sys.path.insert(0, str(TESTBENCH))
    runner = get_runner("icarus")

    log(f"building {TOP} from {len(sources())} files")
    build_log = Path(workdir) / "build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=Path(workdir) / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"build failed ({error}), see {build_log}") from None
    return runner


def run(runner, workdir, test_module, seed, results, log, extra_env=None, test_dir=None):
    """Run one cocotb module; the cases report through the results file, not the runner."""
    test_dir = Path(test_dir or workdir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = Path(results)
    results.unlink(missing_ok=True)
    test_log = test_dir / "test.log"
    environment = {RESULTS_VARIABLE: str(results), **(extra_env or {})}
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=Path(workdir) / "sim_build",
                    test_dir=test_dir, seed=seed, log_file=test_log, extra_env=environment)
    except (RuntimeError, SystemExit) as error:
        log(f"the simulation ended with {error}, see {test_log}")


def read_results(path):
    """Case records written by the testbench, one JSON object a line, by case name."""
    records = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"line {number} of {path} is not JSON: {error}") from None
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str) \
                or not isinstance(entry.get("passed"), bool):
            raise BenchError(f"line {number} of {path} has no case and passed fields")
        if entry["case"] in records:
            raise BenchError(f"case {entry['case']} recorded twice in {path}")
        records[entry["case"]] = entry
    return records


class ColdStartMiss(RuntimeError):
    """The cold start ran but did not reach its goal."""


def _band(path, name, value):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < BANDS:
        raise BenchError(f"{path}: {name} {value!r} is not 0 to {BANDS - 1}")
    return value


def read_cold_start(path, stage):
    """The cold start's record for one stage: band, and for the lock stage the lock time.

    The search stage may instead ask for a band's mid-code frequency ({"needs_band": N}).
    A missing, garbled or extra record, or a testbench that stopped on an error, raises
    BenchError; a cold start that ran and failed a check raises ColdStartMiss with its reason.
    """
    if stage not in STAGES:
        raise ValueError(f"unknown cold start stage {stage!r}")
    if not Path(path).is_file():
        raise BenchError(f"the testbench wrote no {path}")
    records = read_results(path)
    if set(records) != {COLD_START}:
        raise BenchError(f"{path} holds cases {sorted(records)}, not {COLD_START} alone")
    entry = records[COLD_START]
    if entry.get("stage") != stage and entry["passed"]:
        raise BenchError(f"{path} records stage {entry.get('stage')!r}, not {stage}")
    # A failed check is the logic's miss; any other error stopped the testbench itself
    if not entry["passed"]:
        detail = entry.get("detail") or "the testbench gave no reason"
        if entry.get("error") == "AssertionError":
            raise ColdStartMiss(detail)
        raise BenchError(f"the testbench stopped: {detail}")

    if stage == "search" and "needs_band" in entry:
        if "band" in entry:
            raise BenchError(f"{path}: the search both chose a band and asked for one")
        return {"needs_band": _band(path, "needs_band", entry["needs_band"])}
    result = {"band": _band(path, "band", entry.get("band"))}
    if stage == "lock":
        for name in ("lock_us", "locked_state_us"):
            value = entry.get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{path}: {name} {value!r} is not a positive time")
            result[name] = float(value)
        if result["locked_state_us"] < result["lock_us"]:
            raise BenchError(f"{path}: LOCKED at {result['locked_state_us']} us comes before the "
                             f"lock output at {result['lock_us']} us")
    return result
