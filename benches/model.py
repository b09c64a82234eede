#!/usr/bin/env python3
"""Loop model bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sdpll import fitting, model, spice  # noqa: E402


def main():
    corner = spice.corner_from_environment("model")
    began = fitting.child_cpu_seconds()
    wall = time.time()
    fitting.log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")

    fit = fitting.measure_blocks(corner)
    model.save_fit(fit, Path(corner.workdir) / "model_fit.json")
    fitting.log(f"block fits took {fitting.child_cpu_seconds() - began:.0f} s of ngspice CPU")
    figures = fitting.evaluate(fit)
    figures["analog_area_um2"] = fitting.analog_area_um2(corner)

    fitting.log("figures from the model fitted at this corner: bw_min_mhz, bw_max_mhz, peaking_db, "
                "spread_depth_pct, spread_profile_err_pct, lock_offset_max_ps, midswing_clamps; "
                "analog_area_um2 is an estimate from the netlist")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_s = {fitting.child_cpu_seconds() - began + time.process_time():.0f}")
    fitting.log(f"wall {time.time() - wall:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.FitError, ValueError) as failure:
        fitting.log(f"failed: {failure}")
        sys.exit(1)
