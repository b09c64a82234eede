#!/usr/bin/env python3
"""Plot the ring's tuning curves from the ring bench's tables.

    python3 benches/plot_tuning.py --output doc/plots/tuning-curves.png CORNER=RING_TABLE.csv ...

Each table is the ring_table.csv that the ring bench leaves in its run folder. The plot shows
every band's frequency over the array code, one panel a corner, with 4.0 GHz marked.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402


def panels(arguments):
    """(corner, table) pairs from CORNER=PATH arguments; a missing or garbled table fails."""
    result = []
    for argument in arguments:
        corner, separator, path = argument.partition("=")
        if not separator or not corner or not path:
            raise SystemExit(f"{argument!r} is not CORNER=RING_TABLE.csv")
        result.append((corner, ring.read_table(Path(path))))
    return result


def plot(tables, output):
    figure, axes = plt.subplots(1, len(tables), figsize=(4 * len(tables), 3.6), sharey=True, squeeze=False)
    for axis, (corner, table) in zip(axes[0], tables):
        for band in sorted({band for band, _ in table}):
            codes = sorted(code for b, code in table if b == band)
            axis.plot(codes, [table[band, code] / 1e9 for code in codes], lw=0.9)
        axis.axhline(ring.TARGET_HZ / 1e9, color="k", ls="--", lw=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("array code (cells on)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency, GHz")
    figure.suptitle("Ring tuning curves, 16 bands (schematic, ring bench)", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("tables", nargs="+", help="CORNER=RING_TABLE.csv")
    parser.add_argument("--output", required=True, help="PNG to write")
    args = parser.parse_args()
    try:
        tables = panels(args.tables)
    except ring.MeasurementError as failure:
        raise SystemExit(f"plot_tuning: {failure}") from None
    plot(tables, args.output)


if __name__ == "__main__":
    main()
