#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandwidth.py : loop bandwidth and margin of the model, no noise runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from pllbench import loopmodel, oscillator, spice  # noqa: E402


def measured(corner, folder):
    """The model's loop constants from the same block runs as the model bench, less noise and ripple.

    The block runs share PLLBENCH_WORKERS, so this bench keeps to that many
    ngspice processes where the model bench runs three jobs side by side.
    """
    code, surface, residual = loopmodel.fit_oscillator(corner, folder / "osc")
    vint = oscillator.solve_vint(surface, oscillator.V_P0)
    found = loopmodel.run_blocks(loopmodel.loop_jobs(corner, folder, code, vint), workers=spice.WORKERS)
    values = loopmodel.loop_constants(surface, vint, found)
    return {"code": code, "residual": residual, "vint": vint, "parameters": model.Parameters(**values)}


def main():
    corner = spice.Corner()
    found = measured(corner, corner.folder / "bandwidth")
    p = found["parameters"]

    print(f"band_code = {found['code']}")
    print(f"lock_vint_v = {found['vint']:.4f}")
    print(f"kp_mhz_per_v = {p.kp_hz_per_v / 1e6:.2f}")
    print(f"ip_ua = {p.ip_a * 1e6:.2f}")
    print(f"r_kohm = {p.r_ohm / 1e3:.3f}")
    print(f"ip_r_v = {p.ip_a * p.r_ohm:.4f}")

    fc, margin = model.crossover(p)
    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
