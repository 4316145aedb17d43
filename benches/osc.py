#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc.py : oscillator range, overlap, stress and gains
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import measure, oscillator, spice  # noqa: E402

VINT = (0.50, 0.85, 1.20)
VP = (0.70, 0.90, 1.10)
GRID = [(vint, vp) for vint in VINT for vp in VP]

# Frequency rises with both vint and vp, so these two points bound a code's
# range over the window. The whole grid at every code costs about an hour of
# CPU a corner on the loaded oscillator, so it runs with --grid outside CI.
WINDOW_ENDS = [(0.50, 0.70), (1.20, 1.10)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", action="store_true", help="every code at every grid point")
    arguments = parser.parse_args()

    corner = spice.Corner()
    folder = corner.folder / "osc"
    ends = (oscillator.CODES[0], oscillator.CODES[-1])
    points = GRID if arguments.grid else WINDOW_ENDS

    # every code, loaded
    found, tables, devices = oscillator.sweep(corner, folder, oscillator.CODES, points, probed=ends)
    ranges = {code: (min(values), max(values)) for code, values in found.items()}

    # whole grid at the code nearest 4.0 GHz, loaded and bare
    middle = {code: (low * high) ** 0.5 for code, (low, high) in ranges.items()}
    nearest = min(middle, key=lambda code: abs(middle[code] - oscillator.TARGET))
    grid, _, _ = oscillator.sweep(corner, folder / "grid", [nearest], GRID)
    values = dict(zip(GRID, grid[nearest]))
    bare, _, _ = oscillator.sweep(corner, folder / "bare", [nearest], [(0.85, 0.90)], loaded=False)
    kp = (values[(0.85, 1.10)] - values[(0.85, 0.70)]) / 0.40
    ki = (values[(1.20, 0.90)] - values[(0.50, 0.90)]) / 0.70
    every = [value for values in found.values() for value in values] + grid[nearest]

    margin, device = oscillator.stress(folder, [table for code in ends for table in tables[code]], devices)

    print(f"f_low_ghz = {min(every) / 1e9:.5f}")
    print(f"f_high_ghz = {max(every) / 1e9:.5f}")
    print(f"overlap_pct = {measure.code_overlap(ranges):.2f}")
    print(f"stress_margin_v = {margin:.4f}")
    print(f"stress device {device}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"centre_code = {nearest}")
    print(f"centre_f_ghz = {values[(0.85, 0.90)] / 1e9:.5f}")
    print(f"load_pull_mhz = {(values[(0.85, 0.90)] - bare[nearest][0]) / 1e6:.2f}")


if __name__ == "__main__":
    main()
