#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spe.py : static phase error at three lock points, one sample
# ------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, measure, oscillator, spice  # noqa: E402

LOCK_VINT = (0.50, 0.85, 1.20)

# A band search would cost more than the rest of the sample, so the gains are
# measured at the middle band. The static error comes from the pumps' charge
# balance and follows the gains only through the ripple on vp.
GAIN_CODE = 32
GAIN_VP = 1.10


# ------------------------------------------------------------------------------
# Oscillator gains at this corner
# ------------------------------------------------------------------------------

def gain_points():
    """Tuning points of the gain runs, the centre (vmid, vref) left to the rail run."""
    outer = [(vint, oscillator.V_P0) for vint in (LOCK_VINT[0], LOCK_VINT[-1])]
    return outer + [(oscillator.V_I0, GAIN_VP)]


def gains(centre, low, high, raised):
    """Tuning surface from the centre, both window ends at vref, and one raised vp point.

    Each argument is (vint, vp, frequency). Curvature is kept along vint only.
    """
    for point in (centre, low, high, raised):
        if len(point) != 3 or not np.all(np.isfinite(point)):
            raise measure.MeasureError("each gain point is (vint, vp, frequency)")
    di_low, di_high = low[0] - centre[0], high[0] - centre[0]
    if not (di_low < 0 < di_high) or raised[1] == centre[1]:
        raise measure.MeasureError("the gain points do not straddle the centre")
    slope_low = (low[2] - centre[2]) / di_low
    slope_high = (high[2] - centre[2]) / di_high
    k_ii = (slope_high - slope_low) / (di_high - di_low)
    k_i = slope_low - k_ii * di_low
    k_p = (raised[2] - centre[2]) / (raised[1] - centre[1])
    if k_p <= 0 or k_i <= 0:
        raise measure.MeasureError(f"the oscillator does not rise with its tuning inputs (Kp {k_p:.3e}, Ki {k_i:.3e})")
    return {"f_fit": centre[2], "k_p": k_p, "k_i": k_i, "k_ii": k_ii, "k_pi": 0.0, "k_pp": 0.0}


def oscillator_setup(corner, folder):
    """Gains, tuning-node loads and rail current of the loaded transistor oscillator."""
    centre = (oscillator.V_I0, oscillator.V_P0)
    points = gain_points()
    rail_name, rail_text = oscillator.rail_job(corner, GAIN_CODE, *centre)
    load_jobs = oscillator.load_jobs(corner, GAIN_CODE, *centre)
    point_jobs = oscillator.sweep_jobs(corner, [GAIN_CODE], points)
    spice.run_many([(rail_name, rail_text)] + load_jobs + point_jobs[0], folder)

    rail = oscillator.read_rail(folder, rail_name)
    loads = oscillator.read_loads(folder, load_jobs)
    found = [oscillator.frequency_of(folder, table) for table in point_jobs[1][GAIN_CODE]]
    middle = oscillator.frequency_of(folder, f"{rail_name}.txt")
    low, high, raised = [(vint, vp, frequency) for (vint, vp), frequency in zip(points, found)]
    parameters = gains((*centre, middle), low, high, raised)
    parameters["f_fit"] = middle
    return closedloop.Setup(parameters, loads, rail)


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def largest(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise measure.MeasureError("no static errors to compare")
    return max(errors, key=abs)


def lock_jobs(corner, setup):
    jobs = []
    for vint in LOCK_VINT:
        moved = closedloop.Setup(closedloop.centred(setup.parameters, vint), setup.loads, setup.rail_current)
        name = f"lock_{round(vint * 100):03d}"
        lines = closedloop.sweep_lines(corner, moved, vint, f"{name}.txt")
        jobs.append((name, spice.deck(corner, f"static error near lock at vint {vint} V", "\n".join(lines))))
    return jobs


def main():
    began = time.monotonic()
    corner = spice.Corner()
    folder = corner.folder / "spe"

    setup = oscillator_setup(corner, folder / "osc")
    jobs = lock_jobs(corner, setup)
    spice.run_many(jobs, folder / "lock")
    errors = []
    for vint, (name, _) in zip(LOCK_VINT, jobs):
        data = spice.table(folder / "lock" / f"{name}.txt", ["time"] + closedloop.VECTORS)
        errors.append(closedloop.static_error(data, corner.vdd))

    print(f"kp_mhz_per_v = {setup.parameters['k_p'] / 1e6:.2f}")
    print(f"ki_mhz_per_v = {setup.parameters['k_i'] / 1e6:.2f}")
    for vint, error in zip(LOCK_VINT, errors):
        print(f"error_{round(vint * 100):03d}_ps = {error * 1e12:.2f}")
    print(f"error_ps = {largest(errors) * 1e12:.2f}")
    print(f"sample seconds {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
