#!/usr/bin/env python3
"""Logic bench"""

import argparse
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
TESTBENCH = LOGIC / "tb"
TOP = "sdpll_logic"
TEST_MODULE = "test_sdpll_logic"
SEED = 20261221

CASES = [
    "cold_start_typical",
    "cold_start_slow",
    "cold_start_fast",
    "midway",
    "beyond_last_band",
    "array_used_up",
    "reference_stopped",
    "free_running",
    "spread_on_off",
    "auto_restart",
    "registers",
    "overrides",
]
RESET_CASE = "reset"


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def sources():
    found = sorted(LOGIC.glob("sdpll_*.sv"))
    if not any(path.stem == TOP for path in found):
        raise BenchError(f"no {TOP}.sv under {LOGIC}")
    return found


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


def tally(records, cases=CASES, reset_case=RESET_CASE):
    """failures, cases, reset_unknown and the list of misses.

    A case with no record counts as failed, and so does a reset test that did
    not report its count.
    """
    misses = []
    for name in cases:
        entry = records.get(name)
        if entry is None:
            misses.append((name, "no result: the simulation stopped before this case"))
        elif not entry["passed"]:
            misses.append((name, entry.get("detail", "")))
    reset = records.get(reset_case)
    if reset is None or not isinstance(reset.get("unknown"), int) or reset["unknown"] < 0:
        misses.append((reset_case, "no unknown-output count"))
        reset_unknown = None
    else:
        reset_unknown = reset["unknown"]
        if not reset["passed"]:
            misses.append((reset_case, reset.get("detail", "")))
    extra = sorted(set(records) - set(cases) - {reset_case})
    if extra:
        raise BenchError(f"unexpected cases in the results: {', '.join(extra)}")
    return len(misses), len(cases), reset_unknown, misses


def simulate(workdir, results):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")

    # The runner hands its own sys.path to the simulator's Python
    sys.path.insert(0, str(TESTBENCH))
    runner = get_runner("icarus")

    log(f"building {TOP} from {len(sources())} files")
    build_log = workdir / "build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"build failed ({error}), see {build_log}") from None

    log("running the cases in Icarus")
    test_log = workdir / "test.log"
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                    test_dir=workdir, seed=SEED, log_file=test_log,
                    extra_env={"SDPLL_LOGIC_RESULTS": str(results)})
    except (RuntimeError, SystemExit) as error:
        log(f"the simulation ended with {error}, see {test_log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()

    started = time.process_time()
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "cases.jsonl"
    if results.exists():
        results.unlink()

    try:
        simulate(workdir, results)
        if not results.is_file():
            raise BenchError(f"the testbench wrote no {results}")
        records = read_results(results)
        failures, cases, reset_unknown, misses = tally(records)
    except BenchError as error:
        log(f"error: {error}")
        return 1

    # List every miss
    for name, detail in misses:
        print(f"miss: {name}: {detail}")
    for name in CASES:
        entry = records.get(name, {})
        if "lock_us" in entry:
            print(f"lock_us_{name.removeprefix('cold_start_')} = {entry['lock_us']:.3f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if reset_unknown is not None:
        print(f"reset_unknown = {reset_unknown}")
    print(f"cpu_s = {cpu:.1f}")
    log(f"{failures} of {cases + 1} checks failed")

    # A case without a record means the simulation stopped early
    finished = all(name in records for name in CASES + [RESET_CASE])
    if not finished:
        log("error: the simulation did not finish every case")
    return 0 if finished else 1


if __name__ == "__main__":
    sys.exit(main())
