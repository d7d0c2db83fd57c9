# ------------------------------------------------------------------
# plot_ring.py   tuning curves of the ring bands
# ------------------------------------------------------------------

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_TABLE = "build/signoff/atiwakeclock.sim.ring/spec/ring/tt_0v70_25c/tuning.csv"
DEFAULT_IMAGE = "doc/img/ring_tuning.png"


def read_table(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if len(curves) != 16:
        raise ValueError(f"{path}: {len(curves)} bands, not 16")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot the ring tuning curves from a ring bench run.")
    parser.add_argument("table", nargs="?", default=DEFAULT_TABLE)
    parser.add_argument("--output", default=DEFAULT_IMAGE)
    args = parser.parse_args()

    try:
        curves = read_table(args.table)
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_ring: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(4.8, 3.6), dpi=100)
    colours = plt.cm.viridis([band / 15 for band in range(16)])
    for band in range(16):
        vctrl, frequency = zip(*curves[band])
        axes.plot(vctrl, frequency, marker="o", markersize=2.5, linewidth=1.0, color=colours[band])
        axes.annotate(str(band), (vctrl[-1], frequency[-1]), xytext=(3, -2), textcoords="offset points", fontsize=6)

    # Output range
    axes.axhspan(4.0, 4.8, color="0.85", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("CK0 frequency (GHz)")
    axes.set_title("Ring bands at tt, 0.70 V, 25 C (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
