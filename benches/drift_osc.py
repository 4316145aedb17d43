#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift_osc.py : tuning lines of the codes about 4.0 GHz, at one temperature end
# ------------------------------------------------------------------------------

# Run by `make drift` at both temperature ends of every process corner, outside
# CI. benches/drift.py pairs the runs: the band found at one end must still
# reach 4.0 GHz inside the vint window at the other.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import oscillator, spice  # noqa: E402

VINT = (0.50, 0.85, 1.20)
# Codes lie about 10 MHz apart near 4.0 GHz, and the band moves by under two
# codes between the temperature ends, so the codes that either end of a pair
# can keep lie within three of each end's own search. drift.py fails when a
# kept code, or its line at the other end, lies outside the codes run here.
SPAN = 3


def main():
    corner = spice.Corner()
    folder = corner.folder / "drift"
    code, seen = oscillator.search(corner, folder / "search")
    codes = [each for each in range(code - SPAN, code + SPAN + 1) if each in oscillator.CODES]
    found, _, _ = oscillator.sweep(corner, folder / "lines", codes, [(vint, oscillator.V_P0) for vint in VINT])
    print(f"search_code = {code}")
    print(f"search_f_ghz = {seen[code] / 1e9:.5f}")
    for each in codes:
        for vint, value in zip(VINT, found[each]):
            print(f"code_{each}_f{round(vint * 100):03d}_ghz = {value / 1e9:.5f}")


if __name__ == "__main__":
    main()
