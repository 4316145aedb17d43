#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : settling run and ten transistor cycles of the loop
# ------------------------------------------------------------------------------

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, measure, oscillator, spice, tencycles  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def fit_oscillator(corner, folder):
    """Band nearest 4.0 GHz at vmid, then the tuning surface of that band, both loaded."""
    code, _ = oscillator.search(corner, folder)
    points = [(vint, vp) for vint in oscillator.FIT_VINT for vp in oscillator.FIT_VP]
    found, _, _ = oscillator.sweep(corner, folder, [code], points)
    parameters, residual = oscillator.fit(points, found[code])
    return code, parameters, residual


def settle(corner, folder, parameters):
    spice.run(closedloop.settle_deck(corner, parameters), folder, "settle")
    data = spice.table(folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vp)", "v(vint)"])
    return data, *closedloop.settle_figures(data, corner.vdd)


def main():
    corner = spice.Corner()
    folder = corner.folder / "loop"

    code, parameters, residual = fit_oscillator(corner, folder / "osc")
    print(f"band_code = {code}")
    print(f"fit_residual_mhz = {residual / 1e6:.3f}")
    print(f"fit_kp_mhz_per_v = {parameters['k_p'] / 1e6:.2f}")
    print(f"fit_ki_mhz_per_v = {parameters['k_i'] / 1e6:.2f}")

    # the settling run and the transistor cycles are independent
    vint = oscillator.solve_vint(parameters, oscillator.V_P0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, corner, folder / "settle", parameters)
        transistor = pool.submit(tencycles.run, corner, folder / "ten", code, vint)
        data, errors, mean, spread = settling.result()
        frequency, natural, ratio, counts, ten_errors, power, _ = transistor.result()

    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_error_ps = {mean * 1e12:.3f}")
    print(f"settle_wander_ps = {spread * 1e12:.3f}")

    # reference spur from the tuning-node ripple at lock
    tail = data["time"][-1] - 4 * closedloop.PERIOD
    ripple = [(measure.tone_amplitude(data["time"], data["v(vp)"], closedloop.REFERENCE, tail, 3), parameters["k_p"]),
              (measure.tone_amplitude(data["time"], data["v(vint)"], closedloop.REFERENCE, tail, 3), parameters["k_i"])]
    print(f"spur_dbc = {measure.spur_dbc(ripple, closedloop.REFERENCE):.1f}")

    print(f"start_vint_v = {vint:.4f}")
    print(f"start_error_mhz = {abs(frequency - oscillator.TARGET) / 1e6:.3f}")
    print(f"release_error_ps = {natural * 1e12:.1f}")
    print(f"divide_ratio = {ratio}")
    print("ten cycle errors ps: " + " ".join(f"{value * 1e12:.1f}" for value in ten_errors))
    print(f"correction_sign = {measure.correction_sign(ten_errors)}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
