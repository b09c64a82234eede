#!/usr/bin/env python3
"""Plot the model's lock transient at each corner from the model bench's fits.

    python3 benches/plot_lock.py --output doc/plots/lock-transient.png CORNER=model_fit.json ...

Each fit is the model_fit.json that the model bench leaves in its run folder. The model starts
with the array half a cell below the code for 4.0 GHz and a 100 ps lead, at the nominal trims
for 400 reference cycles (the acquisition) and at the trim table's codes after that (LOCKED),
and the plot shows the fb-to-ref error and the array code of every reference cycle.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdpll import model  # noqa: E402
from sdpll.trim_table import TRIM_TABLE  # noqa: E402

TARGET_HZ = 4.0e9
LEAD = 100e-12
ACQUIRE_CYCLES = 400
LOCKED_CYCLES = 1600


def transient(fit):
    """Time (s), error (s) and array code of each reference cycle, and the table's trims."""
    levels = model.settled_levels(fit, TARGET_HZ, offset_cells=-0.5)
    acquire = model.Loop(fit)
    state = acquire.start(levels, fit.pump1.rest, LEAD)
    first = acquire.run(state, ACQUIRE_CYCLES)
    trims = TRIM_TABLE[fit.ring.band]
    locked = model.Loop(fit, *trims)
    second = locked.run(state, LOCKED_CYCLES)
    errors = np.concatenate((first.dt, second.dt))
    codes = np.concatenate((first.cells_on, second.cells_on))
    return np.arange(errors.size) * fit.t_ref, errors, codes, trims


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("fits", nargs="+", help="CORNER=model_fit.json")
    parser.add_argument("--output", required=True, help="PNG to write")
    args = parser.parse_args()
    runs = []
    for argument in args.fits:
        corner, separator, path = argument.partition("=")
        if not separator or not corner or not path:
            raise SystemExit(f"{argument!r} is not CORNER=model_fit.json")
        runs.append((corner, transient(model.load_fit(path))))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner, (time_s, errors, codes, trims) in runs:
        label = f"{corner}, trims {trims[0]}, {trims[1]} after {ACQUIRE_CYCLES} cycles"
        top.plot(time_s * 1e6, errors * 1e12, lw=0.8, label=label)
        bottom.plot(time_s * 1e6, codes - codes[-1], lw=0.8)
    top.set_ylabel("fb - ref, ps")
    top.legend(fontsize=7)
    bottom.set_ylabel("array code - final")
    bottom.set_xlabel("time, us")
    for axis in (top, bottom):
        axis.axvline(ACQUIRE_CYCLES * 4e-3, color="k", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    figure.suptitle("Lock from half a cell below with a 100 ps lead (model fitted to the schematic)", fontsize=10)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except model.FitError as failure:
        raise SystemExit(f"plot_lock: {failure}") from None
