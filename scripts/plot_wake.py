# ------------------------------------------------------------------
# plot_wake.py   VCTRL, VC1 and DDIV offset through one wake
# ------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_IMAGE = "doc/img/wake_tt.png"


def read_traces(path):
    """Traces of wake_traces.txt as name -> (times, values), and the marks."""
    traces, marks = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise SystemExit(f"{path}:{number}: unparsed line {line!r}")
        name, instant, value = words[0], float(words[1]), float(words[2])
        if name.startswith("mark_"):
            marks[name[5:]] = instant
            continue
        times, values = traces.setdefault(name, ([], []))
        times.append(instant)
        values.append(value)
    for name in ("vctrl_mv", "vc1_mv", "offset_ps"):
        if name not in traces:
            raise SystemExit(f"{path}: no {name} trace")
    for name in ("standby", "wake", "pump"):
        if name not in marks:
            raise SystemExit(f"{path}: no mark of the {name} time")
    return traces, marks


def main():
    parser = argparse.ArgumentParser(description="Plot one wake of a wake bench run")
    parser.add_argument("--traces", required=True, help="wake_traces.txt of a wake bench run")
    parser.add_argument("--image", default=DEFAULT_IMAGE)
    parser.add_argument("--title", default="Wake at N = 18.4, tt_0v70_25c, schematic")
    options = parser.parse_args()

    traces, marks = read_traces(options.traces)
    origin = marks["standby"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    for name, label in (("vctrl_mv", "VCTRL"), ("vc1_mv", "VC1")):
        times, values = traces[name]
        upper.plot([instant - origin for instant in times], values, linewidth=0.7, label=label)
    upper.set_ylabel("mV")
    upper.legend(fontsize=7, loc="best")
    times, values = traces["offset_ps"]
    lower.plot([instant - origin for instant in times], values, ".", markersize=3)
    lower.set_ylabel("DDIV - REF (ps)")
    lower.set_xlabel("time from the standby entry (ns)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        for name in ("wake", "pump"):
            axes.axvline(marks[name] - origin, color="0.5", linewidth=0.6, linestyle="--")
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.image)


if __name__ == "__main__":
    main()
