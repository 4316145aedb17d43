#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_plots.py : tuning curves and lock transient from bench runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from osc import GRID, VP, WINDOW_ENDS  # noqa: E402
from pllbench import closedloop, measure, oscillator, spice  # noqa: E402


def tuning_curves(folder, output, label):
    """Range of every code over the window, and the grid of the code nearest 4.0 GHz."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    ranges = {}
    for code in oscillator.CODES:
        ends = [oscillator.frequency_of(folder, f"osc_{code:02d}_{index}.txt") / 1e9 for index in range(len(WINDOW_ENDS))]
        ranges[code] = (min(ends), max(ends))
        left.plot([code, code], ranges[code], color="tab:blue", linewidth=2)
    left.axhspan(3.90, 4.10, color="0.85", zorder=0)
    left.set_xlabel("band code")
    left.set_ylabel("frequency (GHz)")
    left.set_title("Range of each code over the window")
    left.grid(True, linewidth=0.3)

    # the bench takes two grid points from the code's own window-end runs
    grid = folder / "centre"
    code = int(next(grid.glob("osc_*_0.txt")).name.split("_")[1])
    pending = [point for point in GRID if point not in WINDOW_ENDS]
    tables = {point: (folder, f"osc_{code:02d}_{index}.txt") for index, point in enumerate(WINDOW_ENDS)}
    tables.update({point: (grid, f"osc_{code:02d}_{index}.txt") for index, point in enumerate(pending)})
    for vp in VP:
        curve = [(vint, oscillator.frequency_of(*tables[(vint, point_vp)]) / 1e9)
                 for vint, point_vp in GRID if point_vp == vp]
        right.plot(*zip(*curve), marker="o", label=f"vp {vp:.2f} V")
    right.set_xlabel("vint (V)")
    right.set_title(f"Code {code}")
    right.legend()
    right.grid(True, linewidth=0.3)
    figure.suptitle(f"Oscillator tuning, loaded ({label})")
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(folder, output, label, vdd):
    data = spice.table(folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vp)", "v(vint)"])
    ref, fb = closedloop.edges_of(data, vdd / 2, closedloop.FB_LEVEL / 2)
    # a reference edge in the last half period has no feedback edge in the run
    ref = ref[ref < data["time"][-1] - closedloop.PERIOD / 2]
    times, errors = measure.phase_errors(ref, fb, closedloop.PERIOD)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(times * 1e6, errors * 1e12, marker=".", markersize=2, linewidth=0.6)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Lock from a 1 ns error ({label})")
    top.grid(True, linewidth=0.3)
    bottom.plot(data["time"] * 1e6, data["v(vp)"], linewidth=0.5, label="vp")
    bottom.plot(data["time"] * 1e6, data["v(vint)"], linewidth=0.8, label="vint")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("tuning voltage (V)")
    bottom.legend(loc="upper right")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="plots from the osc and loop runs of one corner")
    parser.add_argument("--osc", type=Path, required=True, help="osc run folder holding the code tables")
    parser.add_argument("--settle", type=Path, required=True, help="settling run folder holding settle.txt")
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()
    tuning_curves(arguments.osc, arguments.out / "tuning_curves.png", arguments.label)
    lock_transient(arguments.settle, arguments.out / "lock_transient.png", arguments.label, arguments.vdd)


if __name__ == "__main__":
    main()
