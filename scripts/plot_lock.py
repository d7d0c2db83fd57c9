# ------------------------------------------------------------------
# plot_lock.py   phase offset and VCTRL of the transistor loop
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atiwake.edges import crossings, read_wrdata  # noqa: E402
from atiwake.lock import reference_offsets  # noqa: E402

DEFAULT_IMAGE = "doc/img/lock_transient.png"


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop bench run")
    parser.add_argument("--waves", required=True, help="waves.txt of a settling, transistor or whole run")
    parser.add_argument("--image", default=DEFAULT_IMAGE)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--after", type=float, default=1e-9, help="REF crossings before this time are dropped")
    parser.add_argument("--title", default="Transistor loop, N = 18.4, tt_0v70_25c, schematic")
    options = parser.parse_args()

    data = read_wrdata(options.waves)
    time = data["time"]
    reference = crossings(time, data["v(ref)"], options.vdd / 2)
    reference = reference[reference > options.after]
    divided = crossings(time, data["v(ddiv)"], options.vdd / 2)
    offsets = reference_offsets(reference, divided)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot((reference - reference[0]) * 1e9, offsets * 1e12, ".-", markersize=3)
    upper.axhspan(-10, 10, color="0.9")
    upper.set_ylabel("DDIV - REF (ps)")
    upper.grid(True, linewidth=0.3)
    keep = time >= reference[0]
    lower.plot((time[keep] - reference[0]) * 1e9, data["v(vctrl)"][keep] * 1e3, linewidth=0.6)
    lower.set_ylabel("VCTRL (mV)")
    lower.set_xlabel("time from the first REF edge (ns)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.image)


if __name__ == "__main__":
    main()
