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
from model.drift import Drift  # noqa: E402
from pllbench import loopmodel, oscillator, spice, startdrift, tencycles, wake  # noqa: E402


def model_parameters(found, droop, early, late, startup, timeline):
    """The loop constants of the model's own block runs, repeated in this bench at the lock
    point's band, with the standby figures of this bench and the logic's own release."""
    parameters = found["parameters"]
    release = timeline.release_s(parameters.period_s, startup)
    return parameters.replace(hold_droop_v=droop, wake_early_s=early, wake_late_s=late,
                              startup_s=startup, release_s=release)


def model_excursion(parameters, drift):
    """Lowest and highest vp less vref in the model's wakes from the early and the late first error.

    A wake's first correction is its largest, so a wake whose first error is
    early swings vp down and one whose first error is late swings it up.
    """
    low, high = 0.0, 0.0
    for first_error in (parameters.wake_early_s, parameters.wake_late_s):
        swing = model.wake(parameters, first_error, stop_s=model.transient.RELOCK_WINDOW_S[1], drift=drift).vp_swing_v
        if first_error < 0:
            low = min(low, -swing)
        else:
            high = max(high, swing)
    return low, high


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
    # the droops, the run from standby, the pump and the window-end wakes
    # fill the second worker while the phase search runs one wake at a time.
    # The run from standby gives both the start-up time and the drift.
    runs = folder / "wake"
    clkbuf = tencycles.clkbuf_file(runs, os.environ["PDK_ROOT"])
    holds = [vint] + list(wake.WINDOW_VINT)
    jobs = [(wake.droop_name(each), wake.droop_deck(corner, code, each)) for each in holds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs) + 5) as pool:
        blocks = pool.submit(loopmodel.measured, corner, folder / "model", code=code, centre=frequency)
        others = [pool.submit(spice.run, text, runs / name, "top") for name, text in jobs]
        pump = pool.submit(spice.run, wake.pump_deck(corner), folder / "pump", "pump")
        after_start = pool.submit(startdrift.frequency_after_start, corner, folder / "drift", code, vint)
        ends = pool.submit(wake.hold_end_runs, corner, runs, code, wake.WINDOW_VINT, clkbuf)
        points, outcome = wake.phase_search(corner, runs, code, vint, clkbuf)
        window = ends.result()
        for future in others:
            future.result()
        found = blocks.result()
        pump_log = pump.result()
        started = after_start.result()

    # lock point, over the phase
    for point in points:
        low, high = point["excursion"]
        print(f"phase {point['phase'] * 1e12:5.1f} ps: first {point['errors'][0] * 1e12:+7.1f} ps, "
              f"second {point['errors'][1] * 1e12:+7.1f} ps, vp {low * 1e3:+.0f} mV to {high * 1e3:+.0f} mV, "
              f"vint step {point['step'] * 1e3:+.3f} mV, run {point['run'] * 1e9:.3f} ns after release")
    early, late = wake.extremes([point["errors"][0] for point in points])
    before, after = wake.bracket({point["phase"]: point["errors"][0] for point in points})
    excursion = (min(point["excursion"][0] for point in points), max(point["excursion"][1] for point in points))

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
    print(f"vp_swing_v = {max(-excursion[0], excursion[1]):.4f}", flush=True)
    startup_s = started["startup_s"]
    print(f"startup_ns = {startup_s * 1e9:.2f}")

    # pumps' matched range about vref
    held, settled = wake.pump_currents(folder / "pump", pump_log)
    matched = wake.matched_range(*settled)
    fast = wake.matched_range(*held)
    print(f"pump_match_low_v = {matched[0]:+.3f}")
    print(f"pump_match_high_v = {matched[1]:+.3f}")
    print(f"UP and DN within {wake.PUMP_MATCH * 100:.0f} % with the UP gate held at its level for vref: "
          f"{fast[0] * 1e3:+.0f} mV to {fast[1] * 1e3:+.0f} mV about vref")
    print(f"transistor runs took {(time.monotonic() - began) / 60:.1f} min")

    # relock on the logic's timeline, the oscillator drifting after its enable
    parameters = model_parameters(found, droop, early, late, startup_s, timeline)
    drift = Drift(started["times_s"], started["offset_hz"], timeline.enable_s(parameters.period_s))
    print(f"wake_release_ns = {parameters.release_s * 1e9:.1f}")
    print(f"vco_enable_ns = {drift.enable_s * 1e9:.1f}")
    for label, at in (("release", parameters.release_s), ("1 us", 1e-6), ("2 us", 2e-6)):
        print(f"oscillator drift at {label} after the wake request: {drift.offset(at) / 1e6:+.3f} MHz")
    error, _ = model.relock(parameters, drift=drift)
    settled_error, _ = model.relock(parameters)
    modelled = model_excursion(parameters, drift)
    print(f"model_vp_swing_v = {max(-modelled[0], modelled[1]):.4f}")
    print(f"relock error with the oscillator settled from its enable: {settled_error * 1e12:.3f} ps, "
          f"with its drift: {error * 1e12:.3f} ps")

    # both swings inside the pumps' matched range
    wake.inside_match("transistor wake's", *excursion, matched)
    wake.inside_match("model's", *modelled, matched)
    print(f"error_ps = {error * 1e12:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
