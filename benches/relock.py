#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# relock.py : standby hold, wake runs and relock of the loop
# ------------------------------------------------------------------------------

import concurrent.futures
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from pllbench import loopmodel, oscillator, spice, wake  # noqa: E402


def model_relock(found, droop, early, late, startup):
    """Largest error from 1 us to 2 us after the wake request, from the phase-domain model.

    The loop constants come from the model's own block runs, repeated in this
    bench at the lock point's band, and the standby figures from this bench.
    """
    parameters = found["parameters"].replace(hold_droop_v=droop, wake_early_s=early, wake_late_s=late,
                                             startup_s=startup)
    return model.relock(parameters)


def main():
    began = time.monotonic()
    corner = spice.Corner()
    folder = corner.folder / "relock"

    # lock point at the hold temperature
    code, vint, frequency = wake.lock_point(corner, folder / "osc")
    print(f"band_code = {code}")
    print(f"hold_vint_v = {vint:.4f}")
    print(f"vmid_error_mhz = {(frequency - oscillator.TARGET) / 1e6:+.2f}")

    # the model's block runs go on beside the hold, start-up and wake runs
    startup = oscillator.startup_job(corner, code, vint, oscillator.V_P0)
    hold = ("hold", wake.droop_deck(corner, code, vint))
    # The lock-point search has run this band at the fit's centre point.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(loopmodel.measured, corner, folder / "model", code=code, centre=frequency)
        points = wake.sweep(corner, folder / "wake", code, vint, extra=[hold, startup])
        found = blocks.result()
    droop = wake.hold_droop(folder / "wake")
    early, late = wake.extremes([point["errors"][0] for point in points])
    swing = max(point["swing"] for point in points)

    for point in points:
        print(f"phase {point['phase'] * 1e12:5.1f} ps: first {point['errors'][0] * 1e12:+7.1f} ps, "
              f"second {point['errors'][1] * 1e12:+7.1f} ps, vp swing {point['swing']:.3f} V, "
              f"run {point['run'] * 1e9:.3f} ns after release")
    print(f"droop_mv = {droop * 1e3:.3f}")
    print(f"first_error_early_bound_ps = {early * 1e12:.1f}")
    print(f"first_error_late_bound_ps = {late * 1e12:.1f}")
    print(f"vp_swing_v = {swing:.4f}", flush=True)
    startup_s = oscillator.read_startup(folder / "wake" / startup[0], startup[0])

    print(f"startup_ns = {startup_s * 1e9:.2f}")
    print(f"transistor runs took {(time.monotonic() - began) / 60:.1f} min")

    error, model_swing = model_relock(found, droop, early, late, startup_s)
    print(f"model_vp_swing_v = {model_swing:.4f}")
    print(f"error_ps = {error * 1e12:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
