#!/usr/bin/env python3
"""Plot the phase noise estimate by source from a model bench record.

    python3 benches/plot_phase_noise.py --output doc/plots/phase-noise.png RECORD.json

The record is the phase_noise.json that the model bench leaves in its run folder. The plot
shows the free-running ring, each source group after the loop and the total, as L(f).
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdpll import phase_noise  # noqa: E402

# Groups drawn on their own; the others are summed as "other"
DRAWN = ("stages", "bias", "prop", "pumps", "edges", "reference")


def read_record(path):
    """The record's offsets and spectra; a missing or garbled record fails."""
    try:
        record = json.loads(Path(path).read_text())
        offsets = np.asarray(record["offsets_hz"], dtype=float)
        curves = {"ring_free": np.asarray(record["ring_free"], dtype=float),
                  "total": np.asarray(record["total"], dtype=float)}
        shaped = {group: np.asarray(values, dtype=float) for group, values in record["shaped"].items()}
        figures = record["figures"]
        corner = record["corner"]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"plot_phase_noise: cannot read {path} ({error})") from None
    for name, values in list(curves.items()) + list(shaped.items()):
        if values.shape != offsets.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise SystemExit(f"plot_phase_noise: {name} in {path} does not match the offsets")
    return corner, offsets, curves, shaped, figures


def level(values):
    return phase_noise.single_sideband_dbc(np.maximum(values, 1e-30))


def plot(corner, offsets, curves, shaped, figures, output):
    figure, axis = plt.subplots(figsize=(7, 4.4))
    megahertz = offsets / 1e6
    axis.semilogx(megahertz, level(curves["ring_free"]), "k--", lw=1.2, label="ring, free-running")
    axis.semilogx(megahertz, level(curves["total"]), color="0.6", lw=3.0,
                  label=f"total after the loop, {figures['jitter_rms_ps']:.2f} ps rms")
    for group in DRAWN:
        if group in shaped and np.any(shaped[group] > 0):
            jitter = figures.get(f"jitter_{group}_ps", float("nan"))
            axis.semilogx(megahertz, level(shaped[group]), lw=1.0, label=f"{group} after the loop, {jitter:.2f} ps")
    other = sum(values for group, values in shaped.items() if group not in DRAWN)
    if np.any(other > 0):
        axis.semilogx(megahertz, level(other), lw=1.0, label="branches, cell and restoring stage")
    axis.set_xlabel("offset from 4.0 GHz, MHz")
    axis.set_ylabel("L(f), dBc/Hz")
    axis.set_title(f"Phase noise by source at {corner}, 1 to 100 MHz (estimate, schematic and model)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", help="phase_noise.json of a model bench run")
    parser.add_argument("--output", required=True, help="PNG to write")
    args = parser.parse_args()
    print(f"plot_phase_noise: reading {args.record}")
    plot(*read_record(args.record), args.output)
    print(f"plot_phase_noise: wrote {args.output}")


if __name__ == "__main__":
    main()
