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
    fitted = powerup.fitted_power_up(here, band, law)
    whole = powerup.ring_power_up(here, band)
    cycles, end = powerup.preset_end()

    # Both runs against their own settled values, over the same spans
    marks = (*powerup.MARKS, end)
    span = powerup.AVERAGE_SPAN
    meter = f"i({powerup.LOAD_METER})"
    ring_wave, load_wave = whole["wave"], fitted["wave"]
    ring_track = powerup.track_pct(ring_wave["time"], ring_wave[meter], whole["settled"][False][0], marks, span,
                                   ring_wave["v(out)"], corner.vdd / 2)
    load_track = powerup.track_pct(load_wave["time"], load_wave[meter], fitted["settled"][False][0], marks, span)
    ring_high = (whole["end"][0] - whole["settled"][True][0]) / abs(whole["settled"][True][0]) * 100
    load_signed, load_high = (powerup.distance_pct(load_wave["time"], load_wave[meter], end, fitted["settled"][preset][0],
                                                   signed=True) for preset in (False, True))
    powerup.log("rail current against settled with preset low, averaged over the "
                f"{span * 1e9:.0f} ns before each time: " + ", ".join(
                    f"{mark * 1e6:.2f} us whole ring {r:+.3f} % fitted load {f:+.3f} %"
                    for mark, r, f in zip(marks, ring_track, load_track)))
    cpu = powerup.child_cpu_seconds() - began_cpu
    wall = time.monotonic() - began_wall
    print(f"whole_ring_pct = {whole['pct']:.4f}")
    print(f"fitted_load_pct = {fitted['pct']:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    if not options.record:
        return

    # Record
    run = (f"bias and ring at band {band}, cells at code {powerup.MIDDLE}, prop from its divider, resistors "
           f"x{powerup.RSCALE} and capacitors x{powerup.CSCALE}; VDD from 0 V in {powerup.RAMP * 1e9:.0f} ns "
           f"with preset, band and cell lines rising with it, preset held for {cycles} reference cycles; "
           f"rail current into the five stages averaged over whole ring periods in the last "
           f"{span * 1e9:.0f} ns of PRESET, against the whole ring run from its operating point with preset "
           f"low; the fitted load's figure is its current at the end of PRESET against its own operating "
           f"point with preset low; the tracks average each run's current over the {span * 1e9:.0f} ns "
           f"before each mark")
    entries = " ".join("never" if at is None else f"{at * 1e6:.3f}" for at in fitted["times"].values())
    figures = {
        "band": band,
        "preset_end_us": f"{end * 1e6:.3f}",
        "whole_ring_pct": f"{whole['signed']:+.4f}",
        "whole_ring_pct_preset_high": f"{ring_high:+.4f}",
        "whole_ring_settled_ma": f"{whole['settled'][False][0] * 1e3:.4f}",
        "whole_ring_settled_preset_high_ma": f"{whole['settled'][True][0] * 1e3:.4f}",
        "whole_ring_end_ma": f"{whole['end'][0] * 1e3:.4f}",
        "whole_ring_end_rail_v": f"{whole['end'][1]:.4f}",
        "whole_ring_end_ghz": f"{whole['end'][2] / 1e9:.4f}",
        "fitted_load_pct": f"{load_signed:+.4f}",
        "fitted_load_pct_preset_high": f"{load_high:+.4f}",
        "fitted_load_settled_ma": f"{fitted['settled'][False][0] * 1e3:.4f}",
        "fitted_load_law": f"I0 {law.i0 * 1e3:.4f} mA, V0 {law.v0:.4f} V, alpha {law.alpha:.4f}",
        "fitted_load_within_us": f"{entries} (for " + " and ".join(f"{t:g} %" for t in fitted["times"]) + ")",
        "marks_us": " ".join(f"{mark * 1e6:.3f}" for mark in marks),
        "whole_ring_track_pct": " ".join(f"{value:+.3f}" for value in ring_track),
        "fitted_load_track_pct": " ".join(f"{value:+.3f}" for value in load_track),
        "difference_pct": f"{whole['signed'] - load_signed:+.4f}",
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
