#!/usr/bin/env python3
"""Power-up of the bias and ring from a dead supply"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdpll import powerup, records, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="powerup")
    parser.add_argument("--band", type=int, action="append",
                        help="band to run, repeatable; default 0 and 15 (0 with --whole-ring)")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs, 1 or 2")
    parser.add_argument("--whole-ring", action="store_true",
                        help="also run the whole transistor ring over the power-up, at one band")
    parser.add_argument("--record", help="file to record the whole-ring check in")
    options = parser.parse_known_args()[0]
    corner = spice.corner_from_environment("powerup")
    began_cpu = powerup.child_cpu_seconds()
    began_wall = time.monotonic()
    powerup.log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")

    # Fitted load at each band
    if not options.whole_ring:
        pct, band = powerup.preset_settle(corner, tuple(options.band or powerup.BANDS), options.workers)
        print(f"preset_settle_pct = {pct:.4f}")
        print(f"preset_settle_band = {band}")
        print(f"cpu_s = {powerup.child_cpu_seconds() - began_cpu:.0f}")
        return

    # Whole ring against the fitted load at one band
    bands = options.band or [0]
    if len(bands) != 1:
        raise SystemExit("powerup: --whole-ring takes one band")
    band = bands[0]
    here = powerup.scaled_corner(corner, workdir=Path(corner.workdir) / "power_up")
    law = powerup.fit_load(here, band)
    fitted_pct, times, _ = powerup.fitted_power_up(here, band, law)
    ring_pct, ring_signed, settled, means, frequency = powerup.ring_power_up(here, band)
    cpu = powerup.child_cpu_seconds() - began_cpu
    wall = time.monotonic() - began_wall
    print(f"whole_ring_pct = {ring_pct:.4f}")
    print(f"fitted_load_pct = {fitted_pct:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    if options.record:
        cycles, end = powerup.preset_end()
        run = (f"bias and ring at band {band}, cells at code {powerup.MIDDLE}, prop from its divider, resistors "
               f"x{powerup.RSCALE} and capacitors x{powerup.CSCALE}; VDD from 0 V in {powerup.RAMP * 1e9:.0f} ns "
               f"with preset, band and cell lines rising with it, preset held for {cycles} reference cycles; "
               f"rail current into the five stages averaged over whole ring periods in the last "
               f"{powerup.AVERAGE_SPAN * 1e9:.0f} ns of PRESET, against the whole ring run from its operating "
               f"point with preset low; the fitted load's figure is its current at the end of PRESET against "
               f"its own operating point with preset low")
        entries = " ".join("never" if at is None else f"{at * 1e6:.3f}" for at in times.values())
        figures = {
            "band": band,
            "preset_end_us": f"{end * 1e6:.3f}",
            "whole_ring_pct": f"{ring_signed:+.4f}",
            "whole_ring_settled_ma": f"{settled[False][0] * 1e3:.4f}",
            "whole_ring_settled_preset_high_ma": f"{settled[True][0] * 1e3:.4f}",
            "whole_ring_end_ma": f"{means['i'] * 1e3:.4f}",
            "whole_ring_end_rail_v": f"{means['v']:.4f}",
            "whole_ring_end_ghz": f"{frequency / 1e9:.4f}",
            "fitted_load_pct": f"{fitted_pct:.4f}",
            "fitted_load_law": f"I0 {law.i0 * 1e3:.4f} mA, V0 {law.v0:.4f} V, alpha {law.alpha:.4f}",
            "fitted_load_within_us": f"{entries} (for " + " and ".join(f"{t:g} %" for t in times) + ")",
            "difference_pct": f"{abs(ring_pct - fitted_pct):.4f}",
            "cpu_s": f"{cpu:.0f}",
        }
        records.write(options.record, corner, records.version(__file__, [powerup.__file__]), run, figures,
                      cpu / 60, wall / 60, log=powerup.log)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, powerup.MeasurementError) as failure:
        powerup.log(f"failed: {failure}")
        sys.exit(1)
