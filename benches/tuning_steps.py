#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning_steps.py : long tuning steps against the twin-pair response
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllbench import loopmodel, oscillator, response, spice  # noqa: E402

# Each long run lasts four of the longer time constant of the twin pairs,
# and at least LONG_LEAST.
LENGTH = 4
LONG_LEAST = 100e-9


def main():
    corner = spice.Corner()
    folder = corner.folder / "tuning_steps"
    code, surface, _ = loopmodel.fit_oscillator(corner, folder / "osc")
    vint = oscillator.solve_vint(surface, oscillator.V_P0)
    vp = oscillator.V_P0
    print(f"band_code = {code}")
    print(f"lock_vint_v = {vint:.4f}")

    # twin pairs, as in the benches
    short = response.tuning_response(corner, folder / "short", code, vint, vp)
    local = loopmodel.tuning_at(surface, vint)
    surface_gain = {"vp": local.kp_hz_per_v, "vint": local.ki_hz_per_v}

    # long steps
    longest = max(short[tuned].tau_s for tuned in response.INPUTS)
    span = max(LENGTH * longest, LONG_LEAST)
    stop = response.STEP_TIME + math.ceil(span / 50e-9) * 50e-9
    long = response.long_response(corner, folder / "long", code, vint, vp, stop)
    print(f"long_span_ns = {(stop - response.STEP_TIME) * 1e9:.0f}")

    for tuned, prefix in (("vp", "kp"), ("vint", "ki")):
        pair, (stepped, reads) = short[tuned], long[tuned]
        print(f"{prefix}_surface_mhz_per_v = {surface_gain[tuned] / 1e6:.2f}")
        for label, each in (("pair", pair), ("long", stepped)):
            print(f"{prefix}_{label}_fast_mhz_per_v = {each.fast_hz_per_v / 1e6:.2f}")
            print(f"{prefix}_{label}_settled_mhz_per_v = {each.settled_hz_per_v / 1e6:.2f}")
            print(f"{prefix}_{label}_tau_ns = {each.tau_s * 1e9:.1f}")
        for at, gain in reads.items():
            print(f"{prefix}_long_at_{at * 1e9:.0f}ns_mhz_per_v = {gain / 1e6:.2f}")
    print(f"pair_cpu_s = {short['cpu_s']:.1f}")
    print(f"long_cpu_s = {long['cpu_s']:.1f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
