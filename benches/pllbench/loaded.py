# ------------------------------------------------------------------------------
# loaded.py : tuning gains with vp and vint loaded as in pll_top
# ------------------------------------------------------------------------------

import concurrent.futures
import math

import numpy as np

from . import measure, oscillator, response, spice

# vp sits on the loop filter and the pumps' outputs, with up and dn off, and is
# moved by a DC current into the filter resistor. vint sits on Ci and is held
# through 1 kohm. The oscillator's second harmonic reaches vp through the vp
# varactors, and the loop sees the gain with that ripple, which an ideal
# source on vp removes.
VP_CURRENT = 1.7e-6
VINT_STEP = 0.02
VINT_OHMS = 1000

# The mean of vp moves with the ripple once the oscillator runs, and settles
# through the filter's R Cp, about 12 ns at ss. Each run starts from its own
# operating point, so drift common to the three cancels.
READ_START = 10e-9
READ_STOP = 20e-9
STOP = READ_STOP + 0.5e-9

# (name, sign of the vp current, sign of the vint step)
RUNS = (("vp_up", 1, 0), ("vint_up", -1, 1), ("vint_down", -1, -1))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def loaded_deck(corner, code, vint, current_sign, vint_sign, name):
    """The loaded oscillator with the pumps and the filter on vp and vint, as pll_top connects them."""
    level = vint + vint_sign * VINT_STEP
    current = current_sign * VP_CURRENT
    body = [
        oscillator.DECK_OPTIONS,
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vvcoen vco_en 0 {vdd}",
        *[f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(oscillator.bands(code))],
        "* pumps off, their switches at the detector's vdd_clk levels",
        "xcp vdd 0 en 0 vdd_clk 0 vdd_clk ib_cp vp out_i cp",
        "xlpf vdd 0 vp out_i vref vmid 0 0 vp vint lpf",
        "cw_vp vp 0 15f",
        "cw_vint vint 0 15f",
        f"ivp 0 vp dc {current:.4e}",
        f"vvint vint_source 0 {level:.4f}",
        f"rvint vint_source vint {VINT_OHMS}",
    ]
    body += oscillator.stage_lines(corner, pump_diode=False)
    body += ["* start-up kick", oscillator.KICK]
    body += oscillator.control_lines(STOP, f"{name}.txt", ["dd", "v(vp)", "v(vint)"])
    title = f"loaded tuning nodes, {current * 1e6:+.2f} uA into vp, vint {level:.4f} V at code {code}"
    return spice.deck(corner, title, "\n".join(body))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def window_mean(times, values, start=READ_START, stop=READ_STOP):
    """Time-weighted mean of values over [start, stop]."""
    times, values = (np.asarray(each, dtype=float) for each in (times, values))
    if not (times.size == values.size and times.size >= 2 and times[0] <= start < stop <= times[-1]):
        raise measure.MeasureError(f"the run does not cover {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns")
    grid = np.linspace(start, stop, 4001)
    sampled = np.interp(grid, times, values)
    if not np.all(np.isfinite(sampled)):
        raise measure.MeasureError("a node voltage in the window is not a number")
    return float(np.mean((sampled[1:] + sampled[:-1]) / 2))


def run_point(times, dd, vp, vint, start=READ_START, stop=READ_STOP):
    """(frequency, mean vp, mean vint, vp peak to peak) of one run over [start, stop]."""
    measure.steady_amplitude(times, dd, start, stop, oscillator.AMPLITUDE_FLOOR, oscillator.AMPLITUDE_CHANGE)
    counts = response.cycles_at(times, dd, [start, stop])
    inside = (np.asarray(times) >= start) & (np.asarray(times) <= stop)
    ripple = float(np.ptp(np.asarray(vp, dtype=float)[inside]))
    return ((counts[1] - counts[0]) / (stop - start), window_mean(times, vp, start, stop),
            window_mean(times, vint, start, stop), ripple)


def plane_gains(points):
    """(Kp, Ki) in Hz/V of the plane f = f0 + Kp vp + Ki vint through three (f, vp, vint) points."""
    points = np.asarray(points, dtype=float)
    if points.shape != (3, 3) or not np.all(np.isfinite(points)):
        raise measure.MeasureError(f"three (f, vp, vint) points are needed, not {points.tolist()!r}")
    matrix = np.column_stack([np.ones(3), points[:, 1], points[:, 2]])
    spread = np.abs(matrix[:, 1:] - matrix[:, 1:].mean(axis=0)).max(axis=0)
    if np.any(spread < 1e-4) or abs(np.linalg.det(matrix)) < 1e-9:
        raise measure.MeasureError("the three runs do not span vp and vint")
    _, kp, ki = np.linalg.solve(matrix, points[:, 0])
    if not (kp > 0 and ki > 0):
        raise measure.MeasureError(f"Kp of {kp:.4g} Hz/V and Ki of {ki:.4g} Hz/V are not both positive; "
                                   "a run is swapped or a gain has the wrong sign")
    return float(kp), float(ki)


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------

def loaded_gains(corner, folder, code, vint):
    """Kp and Ki at the lock point with the nodes loaded, and the largest vp ripple.

    Returns {"kp_hz_per_v", "ki_hz_per_v", "vp_ripple_v", "cpu_s"}.
    """
    jobs = [(name, loaded_deck(corner, code, vint, current, step, name)) for name, current, step in RUNS]
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        cpu = sum(pool.map(lambda job: spice.run_timed(job[1], folder, job[0])[1], jobs))
    points = []
    for name, _, _ in RUNS:
        table = spice.table(folder / f"{name}.txt", ["time", "dd", "v(vp)", "v(vint)"])
        points.append(run_point(table["time"], table["dd"], table["v(vp)"], table["v(vint)"]))
    kp, ki = plane_gains([point[:3] for point in points])
    ripple = max(point[3] for point in points)
    if not math.isfinite(ripple):
        raise measure.MeasureError("the vp ripple is not a number")
    return {"kp_hz_per_v": kp, "ki_hz_per_v": ki, "vp_ripple_v": ripple, "cpu_s": cpu}
