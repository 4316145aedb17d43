#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# relock.py : standby hold, wake runs and relock of the loop
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from pllbench import loopmodel, oscillator, spice, tencycles, wake  # noqa: E402


def model_relock(found, droop, early, late, startup, timeline):
    """Largest error from 1 us to 2 us after the wake request, from the phase-domain model.

    The loop constants come from the model's own block runs, repeated in this
    bench at the lock point's band, and the standby figures from this bench.
    The divider's release follows the logic's own timeline.
    """
    parameters = found["parameters"]
    release = timeline.release_s(parameters.period_s, startup)
    parameters = parameters.replace(hold_droop_v=droop, wake_early_s=early, wake_late_s=late,
                                    startup_s=startup, release_s=release)
    return model.relock(parameters), release


def main():
    began = time.monotonic()
    corner = spice.Corner()
    folder = corner.folder / "relock"
    timeline = model.read_timeline()

    # lock point at the hold temperature
    code, vint, frequency = wake.lock_point(corner, folder / "osc")
    print(f"band_code = {code}")
    print(f"hold_vint_v = {vint:.4f}")
    print(f"vmid_error_mhz = {(frequency - oscillator.TARGET) / 1e6:+.2f}")

    # Every run below shares the bench's ngspice gate. The model's block runs,
    # the droops, the start-up and the window-end wakes fill the second worker
    # while the phase search runs one wake at a time.
    runs = folder / "wake"
    clkbuf = tencycles.clkbuf_file(runs, os.environ["PDK_ROOT"])
    holds = [vint] + list(wake.WINDOW_VINT)
    startup = oscillator.startup_job(corner, code, vint, oscillator.V_P0)
    jobs = [startup] + [(wake.droop_name(each), wake.droop_deck(corner, code, each)) for each in holds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs) + 3) as pool:
        blocks = pool.submit(loopmodel.measured, corner, folder / "model", code=code, centre=frequency)
        others = [pool.submit(spice.run, text, runs / name, "top") for name, text in jobs]
        ends = pool.submit(wake.hold_end_runs, corner, runs, code, wake.WINDOW_VINT, clkbuf)
        points, outcome = wake.phase_search(corner, runs, code, vint, clkbuf)
        window = ends.result()
        for future in others:
            future.result()
        found = blocks.result()

    # lock point, over the phase
    for point in points:
        print(f"phase {point['phase'] * 1e12:5.1f} ps: first {point['errors'][0] * 1e12:+7.1f} ps, "
              f"second {point['errors'][1] * 1e12:+7.1f} ps, vp swing {point['swing']:.3f} V, "
              f"vint step {point['step'] * 1e3:+.3f} mV, run {point['run'] * 1e9:.3f} ns after release")
    early, late = wake.extremes([point["errors"][0] for point in points])
    before, after = wake.bracket({point["phase"]: point["errors"][0] for point in points})
    swing = max(point["swing"] for point in points)

    # window ends
    for each, value in window:
        print(f"vint step at the end of hold at vint {each:.2f} V: {value * 1e3:+.3f} mV")
    step = wake.worst([point["step"] for point in points] + [value for _, value in window])

    # droop at each vint
    droops = [wake.hold_droop(runs, each) for each in holds]
    for each, value in zip(holds, droops):
        print(f"droop over the hold at vint {each:.3f} V: {value * 1e3:+.3f} mV")
    droop = wake.worst(droops)

    print(f"droop_mv = {droop * 1e3:.3f}")
    print(f"first_error_early_bound_ps = {early * 1e12:.1f}")
    print(f"first_error_late_bound_ps = {late * 1e12:.1f}")
    print(f"first_error_wrap_bracket_ps = {(after[0] - before[0]) * 1e12:.1f}")
    print(f"first error against the {wake.FIRST_ERROR_BUDGET * 1e12:.0f} ps budget: {outcome}, "
          f"from {len(points)} phase points")
    print(f"wake_vint_step_mv = {step * 1e3:.3f}")
    print(f"vp_swing_v = {swing:.4f}", flush=True)
    startup_s = oscillator.read_startup(runs / startup[0], startup[0])

    print(f"startup_ns = {startup_s * 1e9:.2f}")
    print(f"transistor runs took {(time.monotonic() - began) / 60:.1f} min")

    (error, model_swing), release = model_relock(found, droop, early, late, startup_s, timeline)
    print(f"wake_release_ns = {release * 1e9:.1f}")
    print(f"model_vp_swing_v = {model_swing:.4f}")
    print(f"error_ps = {error * 1e12:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
