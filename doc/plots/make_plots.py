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

from osc import VINT, VP  # noqa: E402
from pllbench import closedloop, measure, oscillator, spice  # noqa: E402


def tuning_curves(folder, output, label):
    points = [(vint, vp) for vint in VINT for vp in VP]
    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    for code in oscillator.CODES:
        curve = []
        for index, (vint, vp) in enumerate(points):
            if vp == 0.90:
                curve.append((vint, oscillator.frequency_of(folder, f"osc_{code:02d}_{index}.txt") / 1e9))
        axis.plot(*zip(*curve), color="tab:blue" if code % 2 else "tab:orange", linewidth=0.8)
    axis.axhspan(3.90, 4.10, color="0.85", zorder=0)
    axis.set_xlabel("vint (V), vp at 0.90 V")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, every code ({label})")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(folder, output, label, vdd):
    data = spice.table(folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vp)", "v(vint)"])
    ref, fb = closedloop.edges_of(data, vdd / 2, closedloop.FB_LEVEL / 2)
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
