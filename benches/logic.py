#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import logic_sim  # noqa: E402
from logic_sim import BenchError, read_results  # noqa: E402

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
    "dead_pumps_reference_slow",
    "dead_pumps_reference_fast",
    "dead_pumps_reference_far",
    "spread_through_reenable",
    "spread_through_auto_restart",
    "array_glitch_locked",
    "array_held_locked",
    "acquire_glitch",
    "acquire_array_held",
]
RESET_CASE = "reset"


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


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
    runner = logic_sim.build(workdir, log)
    log("running the cases in Icarus")
    logic_sim.run(runner, workdir, TEST_MODULE, SEED, results, log)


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
