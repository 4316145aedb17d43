#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc.py : oscillator range, overlap, stress and gains
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import measure, oscillator, spice  # noqa: E402

VINT = (0.50, 0.85, 1.20)
VP = (0.70, 0.90, 1.10)


def main():
    corner = spice.Corner()
    folder = corner.folder / "osc"
    points = [(vint, vp) for vint in VINT for vp in VP]
    ends = (oscillator.CODES[0], oscillator.CODES[-1])

    # every code, loaded
    found, tables, devices = oscillator.sweep(corner, folder, oscillator.CODES, points, probed=ends)
    every = [value for values in found.values() for value in values]
    ranges = {code: (min(values), max(values)) for code, values in found.items()}

    # gains at the code nearest 4.0 GHz
    centre = points.index((0.85, 0.90))
    nearest = min(found, key=lambda code: abs(found[code][centre] - oscillator.TARGET))
    values = dict(zip(points, found[nearest]))
    kp = (values[(0.85, 1.10)] - values[(0.85, 0.70)]) / 0.40
    ki = (values[(1.20, 0.90)] - values[(0.50, 0.90)]) / 0.70

    # same code without the divider
    bare, _, _ = oscillator.sweep(corner, folder, [nearest], [(0.85, 0.90)], loaded=False)

    margin, device = oscillator.stress(folder, [table for code in ends for table in tables[code]], devices)

    print(f"f_low_ghz = {min(every) / 1e9:.5f}")
    print(f"f_high_ghz = {max(every) / 1e9:.5f}")
    print(f"overlap_pct = {measure.code_overlap(ranges):.2f}")
    print(f"stress_margin_v = {margin:.4f}")
    print(f"stress device {device}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"centre_code = {nearest}")
    print(f"load_pull_mhz = {(found[nearest][centre] - bare[nearest][0]) / 1e6:.2f}")


if __name__ == "__main__":
    main()
