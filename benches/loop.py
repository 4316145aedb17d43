#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : settling run and ten transistor cycles of the loop
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, measure, oscillator, spice  # noqa: E402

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


def ten_cycles(corner, folder, code, vint):
    """A short run finds the first error with no shift; the full run shifts later ref edges to make it 100 ps."""
    clkbuf = closedloop.clkbuf_file(folder, os.environ["PDK_ROOT"])
    release = closedloop.FIRST_EDGE + closedloop.RELEASE_EDGE * closedloop.PERIOD
    columns = ["time", "v(ref)", "v(fb)", "v(vp)", "v(vint)", "dd", "i(vdd)"]

    probe_stop = release + closedloop.PERIOD + 2e-9
    spice.run(closedloop.ten_deck(corner, code, vint, 0.0, probe_stop, clkbuf), folder / "probe", "ten")
    probe = spice.table(folder / "probe" / "ten.txt", columns)
    start = closedloop.WARM
    frequency = measure.frequency(probe["time"], probe["dd"], 0.0, start=start, stop=release)
    _, fb = closedloop.edges_of(probe, corner.vdd / 2, max(probe["v(fb)"]) / 2)
    first = fb[fb > release + closedloop.PERIOD / 2]
    if first.size == 0:
        raise measure.MeasureError("no feedback edge one period after release")
    natural = first[0] - (release + closedloop.PERIOD)
    shift = natural - closedloop.TEN_ERROR

    stop = release + (closedloop.TEN_CYCLES + 1.3) * closedloop.PERIOD + shift
    spice.run(closedloop.ten_deck(corner, code, vint, shift, stop, clkbuf), folder / "full", "ten")
    data = spice.table(folder / "full" / "ten.txt", columns)
    ratio, counts, errors, power = closedloop.ten_figures(data, corner.vdd, release)
    return frequency, natural, ratio, counts, errors, power, data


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
        transistor = pool.submit(ten_cycles, corner, folder / "ten", code, vint)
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
