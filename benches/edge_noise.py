#!/usr/bin/env python3
"""Timing noise of the reference buffer and the PFD at one corner"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sdpll import edge_noise, jitter, spice  # noqa: E402

TOP_DEVICES = 5


def log(message):
    print(f"edge noise: {message}", file=sys.stderr, flush=True)


def figures(path):
    """Printed figures of one path: per-edge and band jitter, densities and the flicker share."""
    at = {offset: int(np.argmin(np.abs(jitter.OFFSETS - offset))) for offset in (1e6, 10e6)}
    result = {
        f"{path.name}_sigma_fs": path.sigma * 1e15,
        f"{path.name}_band_rms_fs": np.sqrt(edge_noise.band_variance(path.density)) * 1e15,
        f"{path.name}_white_s2_per_hz": path.white,
    }
    for offset, index in at.items():
        tag = f"{offset / 1e6:g}mhz"
        result[f"{path.name}_density_{tag}_s2_per_hz"] = path.density[index]
        result[f"{path.name}_flicker_{tag}_pct"] = 100 * path.flicker[index] / path.density[index]
    return result


def main():
    corner = spice.corner_from_environment("edge_noise")
    wall = time.time()
    log(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, in {corner.workdir}")
    log("an estimate: ngspice has no periodic noise analysis, so the timing sensitivity comes from "
        "charge kicks in one transient and the device noise from .noise on copies held along the edge")
    result = edge_noise.input_timing_noise(corner)

    for path in (result.reference, result.feedback):
        total = edge_noise.band_variance(path.density)
        log(f"{path.name}: input to output {path.delay * 1e12:.1f} ps; largest devices by share of the "
            f"1 to 100 MHz variance:")
        for device in path.largest(TOP_DEVICES):
            share = edge_noise.band_variance(device.density) / total
            log(f"    {device.name:32s} {share * 100:5.1f} %, flicker {device.flicker[0] / device.density[0] * 100:.1f} % "
                f"at 1 MHz")
        checks = path.checks
        log(f"{path.name}: half-charge check {checks['linearity'] / 2:.3f}, empty kicks up to "
            f"{np.max(np.abs(checks['empty'][:, 1])) * 1e15:.1f} fs, quiet scatter {checks['scatter'] * 1e15:.2f} fs")

    for path in (result.reference, result.feedback):
        for name, value in figures(path).items():
            print(f"{name} = {value:.4g}")
    print(f"lag_ps = {result.lag * 1e12:.3f}")
    print(f"cpu_s = {result.cpu:.1f}")
    log(f"wall {time.time() - wall:.0f} s")


if __name__ == "__main__":
    main()
