# ------------------------------------------------------------------------------
# test_wake.py : lock point, wake figures and hold droop
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import closedloop, wake
from pllbench.measure import MeasureError

PS = 1e-12
PERIOD = closedloop.PERIOD


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def linear_bank(codes, top=4.3e9, step=15e6):
    return {code: top - step * code for code in codes}


def test_code_estimate_interpolates():
    # 4.0 GHz falls at code 20 on this bank
    probed = linear_bank((8, 24, 40, 56))
    assert wake.code_estimate(probed) == 20
    assert wake.code_estimate(dict(reversed(list(probed.items())))) == 20


def test_code_estimate_ends_and_bad_input():
    assert wake.code_estimate(linear_bank((8, 24), top=3.9e9)) == 8
    assert wake.code_estimate(linear_bank((40, 56), top=5.0e9)) == 56
    with pytest.raises(MeasureError):
        wake.code_estimate({8: 4.1e9})
    with pytest.raises(MeasureError):
        wake.code_estimate({8: 3.9e9, 24: 4.1e9})
    with pytest.raises(MeasureError):
        wake.code_estimate({8: math.nan, 24: 3.9e9})


def test_nearest_code_and_its_neighbours():
    probed = linear_bank((19, 20, 21))
    probed[20] += 3e6
    assert wake.nearest_code(probed) == (20, True)
    assert wake.nearest_code(linear_bank((20, 21))) == (20, False)
    assert wake.nearest_code(linear_bank((0, 1), top=4.0e9)) == (0, True)
    with pytest.raises(MeasureError):
        wake.nearest_code({})


def test_vint_for_a_known_parabola():
    def curve(vint):
        return 3.95e9 + 100e6 * (vint - 0.5) - 20e6 * (vint - 0.5) ** 2

    points = [(vint, curve(vint)) for vint in (0.85, 0.60, 1.10)]
    vint = wake.vint_for(points)
    assert curve(vint) == pytest.approx(4.0e9, abs=1e3)
    assert vint == pytest.approx(1.0635, abs=1e-3)


def test_vint_for_outside_window_or_bad_points_fails():
    with pytest.raises(MeasureError):
        wake.vint_for([(0.6, 4.2e9), (0.85, 4.25e9), (1.1, 4.3e9)])
    with pytest.raises(MeasureError):
        wake.vint_for([(0.6, 3.9e9), (0.85, 4.0e9)])
    with pytest.raises(MeasureError):
        wake.vint_for([(0.6, 3.9e9), (0.6, 4.0e9), (1.1, 4.1e9)])


# ------------------------------------------------------------------------------
# Wake figures
# ------------------------------------------------------------------------------

def ramp(time, at, low, high, edge=50e-12):
    return np.clip((time - at) / edge, 0, 1) * (high - low) + low


def wake_data(release, first, second, run_at, vp_step, vdd=1.8):
    """Reference edges at release and one and two periods on, fb edges late by
    first and second, run rising at run_at after release, vp stepping by vp_step
    at the first comparison."""
    time = np.arange(0, release + 2 * PERIOD + 1e-9, 5e-12)
    ref = np.zeros_like(time)
    for edge in (release, release + PERIOD, release + 2 * PERIOD):
        ref += ramp(time, edge, 0, vdd) - ramp(time, edge + PERIOD / 2, 0, vdd)
    fb = np.full_like(time, 1.5)
    for edge, error in ((release + PERIOD, first), (release + 2 * PERIOD, second)):
        fb -= ramp(time, edge + error - 4e-9, 0, 1.5) - ramp(time, edge + error, 0, 1.5)
    run = ramp(time, release + run_at, 0, 1.5)
    vp = 0.9 + ramp(time, release + PERIOD, 0, vp_step, edge=0.2e-9)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(run)": run, "v(vp)": vp}


def test_wake_figures_known_answer():
    release = 6e-9
    errors, swing, run = wake.wake_figures(wake_data(release, 180 * PS, 150 * PS, 4.2e-9, 0.3), 1.8, release)
    assert errors == pytest.approx([180 * PS, 150 * PS], abs=0.5 * PS)
    assert swing == pytest.approx(0.3, abs=1e-6)
    assert run == pytest.approx(4.2e-9 + 25e-12, abs=1 * PS)


def test_wake_figures_early_edge_and_falling_vp():
    release = 6.1e-9
    errors, swing, _ = wake.wake_figures(wake_data(release, -230 * PS, -120 * PS, 4.2e-9, -0.4), 1.8, release)
    assert errors == pytest.approx([-230 * PS, -120 * PS], abs=0.5 * PS)
    assert swing == pytest.approx(0.4, abs=1e-6)


def test_wake_figures_run_outside_its_window_fails():
    release = 6e-9
    for run_at in (0.5e-9, 9e-9):
        with pytest.raises(MeasureError):
            wake.wake_figures(wake_data(release, 100 * PS, 100 * PS, run_at, 0.1), 1.8, release)


def test_extremes_bound_the_sawtooth_in_either_order():
    values = [220 * PS, 95 * PS, -30 * PS, -155 * PS]
    assert wake.extremes(values) == pytest.approx((-280 * PS, 345 * PS))
    assert wake.extremes(values[::-1]) == pytest.approx((-280 * PS, 345 * PS))
    with pytest.raises(MeasureError):
        wake.extremes([])
    with pytest.raises(MeasureError):
        wake.extremes([10 * PS])
    with pytest.raises(MeasureError):
        wake.extremes([1 * PS, math.nan])
    with pytest.raises(MeasureError):
        wake.extremes([-260 * PS, 250 * PS])


def test_phases_cover_one_clock_period():
    offsets = wake.phases(4)
    assert offsets == pytest.approx([index * 125 * PS for index in range(4)])
    with pytest.raises(MeasureError):
        wake.phases(0)


def test_vp_swing_start_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        wake.vp_swing(time, np.zeros(11), 11e-9)
    with pytest.raises(MeasureError):
        wake.vp_swing(time[::-1], np.zeros(11), 1e-9)


# ------------------------------------------------------------------------------
# Hold droop
# ------------------------------------------------------------------------------

def test_droop_of_a_known_slope():
    time = np.linspace(0, 51e-6, 5101)
    falling = 0.85 - 40.0 * time
    assert wake.droop(time, falling) == pytest.approx(2e-3, rel=1e-9)
    rising = 0.85 + 40.0 * time
    assert wake.droop(time, rising) == pytest.approx(-2e-3, rel=1e-9)


def test_droop_window_and_garbled_input_fail():
    time = np.linspace(0, 40e-6, 101)
    with pytest.raises(MeasureError):
        wake.droop(time, np.zeros(101))
    time = np.linspace(0, 51e-6, 101)
    broken = np.zeros(101)
    broken[50] = math.nan
    with pytest.raises(MeasureError):
        wake.droop(time, broken)


def test_hold_droop_missing_table_fails(tmp_path):
    with pytest.raises(Exception):
        wake.hold_droop(tmp_path)
