#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import logic_sim  # noqa: E402
import model_plant  # noqa: E402
from sdpll import edge_noise, fitting, jitter, model, model_mismatch, spice, supply  # noqa: E402

TEST_MODULE = "test_cold_start"
SEED = 20261221


class ColdStart:
    """The logic's RTL in Icarus against the fitted plant, in two stages.

    The search stage runs the band search against the mid-code table alone, so that the
    ring table can be fitted at the band the logic picks. The lock stage repeats the same
    search against the whole fit and runs on to lock.
    """

    def __init__(self, corner):
        self.workdir = Path(corner.workdir) / "cold_start"
        self.vdd = corner.vdd
        self.runner = None
        self.band = None
        self.miss = None
        self.broken = None
        self.wall = 0.0

    def _stage(self, stage, environment):
        began = time.time()
        try:
            if self.runner is None:
                self.workdir.mkdir(parents=True, exist_ok=True)
                self.runner = logic_sim.build(self.workdir, fitting.log)
            results = self.workdir / stage / "cold_start.jsonl"
            fitting.log(f"cold start, {stage} stage, in Icarus")
            logic_sim.run(self.runner, self.workdir, TEST_MODULE, SEED, results, fitting.log,
                          extra_env={"SDPLL_COLD_START_STAGE": stage, **environment},
                          test_dir=self.workdir / stage)
            return logic_sim.read_cold_start(results, stage)
        finally:
            self.wall += time.time() - began

    def search(self, mid_code):
        """Band for the ring table: the logic's, or search_band's when the logic gives none.

        Each search stage runs until the logic trials a band without a mid-code frequency,
        which is then measured, so the fit holds the bands that the logic visits.
        """
        bands = self.workdir / "bands.json"
        table = {}
        needed = model_plant.PRESET_BAND
        try:
            self.workdir.mkdir(parents=True, exist_ok=True)
            for _ in range(fitting.BANDS + 1):
                table[needed] = mid_code(needed)
                model_plant.save_bands(bands, table, self.vdd)
                result = self._stage("search", {"SDPLL_COLD_START_BANDS": str(bands)})
                if "band" in result:
                    self.band = result["band"]
                    break
                needed = result["needs_band"]
                if needed in table:
                    raise logic_sim.BenchError(f"the search asked again for band {needed}")
            else:
                raise logic_sim.BenchError("the search asked for more bands than there are")
        except logic_sim.ColdStartMiss as miss:
            self.miss = f"search stage: {miss}"
        except Exception as failure:  # noqa: BLE001
            self.broken = f"search stage: {type(failure).__name__}: {failure}"
        if self.band is None:
            band = fitting.search_band(mid_code)
            fitting.log(f"cold start failed ({self.miss or self.broken}); "
                        f"the ring table takes band {band} from search_band")
            return band
        fitting.log(f"the logic chose band {self.band} after visiting bands {sorted(table)}")
        return self.band

    def lock_us(self, fit_path, fit_band):
        """Lock time from the rising edge of enable, or None with the reason logged."""
        if self.band is None:
            return None
        try:
            result = self._stage("lock", {"SDPLL_COLD_START_FIT": str(fit_path)})
            if result["band"] != fit_band:
                raise logic_sim.ColdStartMiss(f"the lock stage chose band {result['band']}, "
                                              f"the ring table holds band {fit_band}")
        except logic_sim.ColdStartMiss as miss:
            self.miss = f"lock stage: {miss}"
            return None
        except Exception as failure:  # noqa: BLE001
            self.broken = f"lock stage: {type(failure).__name__}: {failure}"
            return None
        fitting.log(f"cold start: band {result['band']}, lock output {result['lock_us']:.3f} us and "
                    f"LOCKED {result['locked_state_us']:.3f} us after the rising edge of enable")
        return result["lock_us"]


def main():
    parser = argparse.ArgumentParser(prog="model")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs of the supply steps, 1 or 2")
    parser.add_argument("--whole-response", action="store_true",
                        help="run the supply steps over the whole measured bias response, outside signoff")
    options = parser.parse_known_args()[0]
    if options.whole_response and "SIGNOFF_HEADER" in os.environ:
        raise SystemExit("model: --whole-response only outside signoff")
    corner = spice.corner_from_environment("model")
    began = fitting.child_cpu_seconds()
    wall = time.time()
    fitting.log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")

    cold_start = ColdStart(corner)
    fit = fitting.measure_blocks(corner, search=cold_start.search)
    fit_path = Path(corner.workdir) / "model_fit.json"
    model.save_fit(fit, fit_path)
    fitting.log(f"block fits and the search stage took {time.time() - wall:.0f} s of wall time")
    lock_us = cold_start.lock_us(fit_path, fit.ring.band)
    figures = {}
    if lock_us is not None:
        figures["cold_lock_us"] = lock_us
    else:
        fitting.log(f"no cold_lock_us: {cold_start.miss or cold_start.broken}")
    fitting.log(f"cold start stages took {cold_start.wall:.1f} s of wall time")
    figures.update(fitting.evaluate(fit))
    figures["analog_area_um2"] = fitting.analog_area_um2(corner)

    # Scale Icp1, Icp2 and Kprop by the seeds' operating points, before the parallel runs below
    seeds_wall, seeds_cpu = time.time(), fitting.child_cpu_seconds()
    mismatch_lines, mismatch_failure = [], None
    try:
        seeds = model_mismatch.run(corner, fit, fitting.log)
        extremes = model_mismatch.worst(seeds)
        mismatch_lines = model_mismatch.summary_lines(extremes)
        fitting.log("mismatch worst: bandwidth {1:.3f} MHz at seed {0}, ".format(*extremes["bw_low"])
                    + "{1:.3f} MHz at seed {0}, ".format(*extremes["bw_high"])
                    + "peaking {1:.3f} dB at seed {0}".format(*extremes["peaking"]))
    except (spice.SimulationError, model_mismatch.SeedError, model.FitError) as failure:
        mismatch_failure = f"{type(failure).__name__}: {failure}"
    fitting.log(f"mismatch seeds took {time.time() - seeds_wall:.1f} s of wall time and "
                f"{fitting.child_cpu_seconds() - seeds_cpu:.1f} s of ngspice CPU")

    # Step the supply, time the edges and estimate the jitter side by side
    parts_began = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        steps_job = pool.submit(supply.step_figures, corner, fit, options.workers, options.whole_response)
        edges_job = pool.submit(edge_noise.input_timing_noise, corner)

        def edge_timing():
            edges = edges_job.result()
            for path in (edges.reference, edges.feedback):
                fitting.log(f"{path.name} path: {path.sigma * 1e15:.1f} fs a edge (white), largest "
                            + ", ".join(device.name for device in path.largest(3)))
            return {f"{edges.reference.name} path": edges.reference.density,
                    f"{edges.feedback.name} path": edges.feedback.density}

        estimate, record = jitter.estimate(corner, fit, figures["lock_offset_mean_ps"] * 1e-12, edge_timing)
        figures.update(steps_job.result())
    fitting.log(f"supply steps, edge noise and jitter estimate took {time.time() - parts_began:.0f} s of wall time")
    figures.update(estimate)
    record["generated_by"] = ("benches/model.py at " + corner.name + ": the jitter estimate, from the "
                              "schematic's impulse sensitivity and .noise shaped by the model's loop")
    (Path(corner.workdir) / "phase_noise.json").write_text(json.dumps(record, indent=1))

    fitting.log("figures from the model fitted at this corner: cold_lock_us (the logic's RTL against "
                "the model), bw_min_mhz, bw_max_mhz, peaking_db, spread_depth_pct, spread_profile_err_pct, "
                "lock_offset_max_ps, midswing_clamps; analog_area_um2 is an estimate from the netlist, and "
                "kb_max_over_mean (not a limit) is the largest Kb of the active cell over 10 % to 90 % of its "
                "branch current against the mean there, from the branch sweep and the ring's cell step")
    fitting.log("jitter_rms_ps, jitter_ssc_rms_ps and the jitter_GROUP_ps shares are estimates of random "
                "jitter from 1 to 100 MHz, not simulated jitter: the ring's impulse sensitivity from charge "
                "kicks, each device's .noise at points of the cycle or into the held rail, the pumps and "
                "edges referred to the PFD, shaped by the model's linear loop at the table's trims; "
                "ring_l1mhz_dbc is the free-running ring's L(1 MHz) from the same estimate")
    fitting.log("supply_step_events counts the array events (a[3] low or a[30] high for four reference cycles "
                "in a row), losses of lock and runs whose array did not come to rest in the model at the table's trims through +35 mV and -35 mV supply "
                "steps with 100 ns edges from either worst settled code, the ring moved by the fast and settled "
                "drifts and the bias's slow response measured on transistors; supply_step_offset_ps is the largest "
                "fb-to-ref offset of those runs")
    fitting.log("bandwidth_mismatch_mhz (lowest, then highest) and peaking_mismatch_db are the worst over "
                "the seeds of the model at the table's trims, with cp1's and the cell's currents and Kprop "
                "scaled by each seed's DC operating point against the nominal")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for line in mismatch_lines:
        print(line)
    print(f"cpu_s = {fitting.child_cpu_seconds() - began + time.process_time():.0f}")
    fitting.log(spice.cache_summary())
    fitting.log(f"wall {time.time() - wall:.0f} s")

    # A cold start that could not run is a failed simulation; one that ran and missed is a figure
    failed = False
    if cold_start.broken:
        fitting.log(f"failed: the cold start did not run ({cold_start.broken})")
        failed = True

    # A seed that could not be solved fails the run, since the worst over the rest could hide it
    if mismatch_failure:
        fitting.log(f"failed: no mismatch figures ({mismatch_failure})")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.FitError, ValueError) as failure:
        fitting.log(f"failed: {failure}")
        sys.exit(1)
