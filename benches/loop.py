#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : settling, step runs and ten transistor cycles of the loop
# ------------------------------------------------------------------------------

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, measure, oscillator, spice, tencycles  # noqa: E402


def fit_oscillator(corner, folder):
    """Band nearest 4.0 GHz at vmid, then the tuning surface of that band, both loaded."""
    code, _ = oscillator.search(corner, folder)
    points = [(vint, vp) for vint in oscillator.FIT_VINT for vp in oscillator.FIT_VP]
    found, _, _ = oscillator.sweep(corner, folder, [code], points)
    parameters, residual = oscillator.fit(points, found[code])
    return code, parameters, residual


def lock_setup(corner, folder, code, parameters, vint):
    """Tuning-node loads and converter rail current of the transistor oscillator at the fitted point."""
    loads = oscillator.tuning_loads(corner, folder / "loads", code, vint, oscillator.V_P0)
    rail = oscillator.rail_current(corner, folder / "rail", code, vint, oscillator.V_P0)
    return closedloop.Setup(parameters, loads, rail)


def settle_and_steps(corner, folder, setup):
    """The settling run, then both step runs from the lock it reached."""
    data, errors, mean, spread, cycles = closedloop.settle(corner, folder / "settle", setup)
    tail = data["time"] >= data["time"][-1] - closedloop.LAST * closedloop.PERIOD
    vint = float(np.mean(data["v(vint)"][tail]))
    phase = closedloop.phase_step(corner, folder / "phase", setup, vint, mean)
    frequency = closedloop.frequency_step(corner, folder / "frequency", setup, vint, mean)
    return data, errors, mean, spread, cycles, phase, frequency


def main():
    corner = spice.Corner()
    folder = corner.folder / "loop"

    code, parameters, residual = fit_oscillator(corner, folder / "osc")
    vint = oscillator.solve_vint(parameters, oscillator.V_P0)
    setup = lock_setup(corner, folder, code, parameters, vint)
    print(f"band_code = {code}")
    print(f"fit_residual_mhz = {residual / 1e6:.3f}")
    print(f"fit_kp_mhz_per_v = {parameters['k_p'] / 1e6:.2f}")
    print(f"fit_ki_mhz_per_v = {parameters['k_i'] / 1e6:.2f}")
    print(f"load_vp_ff = {setup.loads['c_vp'] * 1e15:.1f}")
    print(f"load_vint_ff = {setup.loads['c_vint'] * 1e15:.1f}")
    print(f"rail_current_ma = {setup.rail_current * 1e3:.3f}")

    # the loop runs and the transistor cycles are independent
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        looped = pool.submit(settle_and_steps, corner, folder, setup)
        transistor = pool.submit(tencycles.run, corner, folder / "ten", code, vint)
        data, errors, mean, spread, cycles, phase, frequency = looped.result()
        found = transistor.result()

    # settling
    print(f"settle_cycles = {cycles}")
    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_error_ps = {mean * 1e12:.3f}")
    print(f"settle_wander_ps = {spread * 1e12:.3f}")
    tail = data["time"] >= data["time"][-1] - closedloop.LAST * closedloop.PERIOD
    print(f"settle_vp_offset_mv = {np.mean(data['v(vp)'][tail] - data['v(vref)'][tail]) * 1e3:.2f}")
    print(f"settle_vint_v = {np.mean(data['v(vint)'][tail]):.4f}")

    # reference spur from the tuning-node ripple at lock
    start = data["time"][-1] - 4 * closedloop.PERIOD
    ripple = [(measure.tone_amplitude(data["time"], data["v(vp)"], closedloop.REFERENCE, start, 3), parameters["k_p"]),
              (measure.tone_amplitude(data["time"], data["v(vint)"], closedloop.REFERENCE, start, 3), parameters["k_i"])]
    print(f"spur_dbc = {measure.spur_dbc(ripple, closedloop.REFERENCE):.1f}")

    # step runs
    for name, (step_errors, swing) in (("phase", phase), ("frequency", frequency)):
        peak = step_errors[np.argmax(np.abs(step_errors - mean))]
        print(f"{name}_step_vp_swing_v = {swing:.4f}")
        print(f"{name}_step_peak_error_ps = {peak * 1e12:.1f}")

    # ten transistor cycles
    print(f"start_vint_v = {vint:.4f}")
    for line in tencycles.report(found):
        print(line)


if __name__ == "__main__":
    main()
