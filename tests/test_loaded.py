# ------------------------------------------------------------------------------
# test_loaded.py : tuning gains with the tuning nodes loaded
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import loaded, oscillator
from pllbench.measure import MeasureError

CELLS = """.subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n ct_g ct_d
.ends vco
.subckt tank d_p d_n g_p g_n ct_d ct_g vss
.ends tank
"""
F0, KP, KI = 4.0e9, 120e6, 85e6


def plane(vp, vint):
    return F0 + KP * (vp - 0.9) + KI * (vint - 0.85)


def corner_at(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return SimpleNamespace(netlist=path, header=tmp_path / "header.spice", temp=27.0, seed="", vdd=1.8, name="tt")


# ------------------------------------------------------------------------------
# Plane through three runs
# ------------------------------------------------------------------------------

RUN_POINTS = [(0.921, 0.851), (0.881, 0.871), (0.880, 0.829)]


def test_plane_gives_both_gains():
    points = [(plane(vp, vint), vp, vint) for vp, vint in RUN_POINTS]
    assert loaded.plane_gains(points) == pytest.approx((KP, KI), rel=1e-9)


def test_plane_ignores_the_order_of_the_runs():
    points = [(plane(vp, vint), vp, vint) for vp, vint in RUN_POINTS]
    assert loaded.plane_gains(points[::-1]) == pytest.approx((KP, KI), rel=1e-9)
    assert loaded.plane_gains([points[1], points[2], points[0]]) == pytest.approx((KP, KI), rel=1e-9)


def test_unequal_gains_are_not_swapped():
    points = [(F0 + 2 * KP * (vp - 0.9) + KI * (vint - 0.85), vp, vint) for vp, vint in RUN_POINTS]
    kp, ki = loaded.plane_gains(points)
    assert kp == pytest.approx(2 * KP) and ki == pytest.approx(KI)


def test_swapped_runs_give_a_negative_gain_and_fail():
    points = [(plane(vp, vint), vp, vint) for vp, vint in RUN_POINTS]
    swapped = [points[0], (points[2][0], *points[1][1:]), (points[1][0], *points[2][1:])]
    with pytest.raises(MeasureError, match="not both positive"):
        loaded.plane_gains(swapped)


def test_runs_that_do_not_move_vp_fail():
    points = [(plane(0.9, vint), 0.9, vint) for _, vint in RUN_POINTS]
    with pytest.raises(MeasureError, match="do not span"):
        loaded.plane_gains(points)


@pytest.mark.parametrize("points", [[(F0, 0.9, 0.85)] * 2, [(float("nan"), 0.9, 0.85)] * 3, "garbled"])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises((MeasureError, ValueError)):
        loaded.plane_gains(points)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def synthetic_run(frequency=4.0e9, mean_vp=0.9, ripple=0.05, vint=0.85, stop=loaded.STOP):
    time = np.arange(0.0, stop, 2e-12)
    dd = 1.5 * np.sin(2 * np.pi * frequency * time)
    vp = mean_vp + ripple * np.sin(2 * np.pi * 2 * frequency * time)
    return time, dd, vp, np.full_like(time, vint)


def test_run_point_reads_frequency_mean_and_ripple():
    frequency, vp, vint, ripple = loaded.run_point(*synthetic_run(4.01e9, 0.913, 0.05, 0.86))
    assert frequency == pytest.approx(4.01e9, rel=1e-6)
    assert vp == pytest.approx(0.913, abs=2e-4)
    assert vint == pytest.approx(0.86, abs=1e-9)
    assert ripple == pytest.approx(0.1, rel=0.01)


def test_run_too_short_for_the_window_fails():
    time, dd, vp, vint = synthetic_run(stop=loaded.READ_STOP - 1e-9)
    with pytest.raises(MeasureError):
        loaded.run_point(time, dd, vp, vint)


def test_dead_swing_fails():
    time, dd, vp, vint = synthetic_run()
    with pytest.raises(MeasureError):
        loaded.run_point(time, dd * 0.1, vp, vint)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_loads_vp_with_the_pumps_and_filter(tmp_path):
    text = loaded.loaded_deck(corner_at(tmp_path), 13, 0.85, -1, 1, "vint_up")
    lines = text.splitlines()
    assert "xcp vdd 0 en 0 vdd_clk 0 vdd_clk ib_cp vp out_i cp" in lines
    assert "xlpf vdd 0 vp out_i vref vmid 0 0 vp vint lpf" in lines
    assert f"ivp 0 vp dc {-loaded.VP_CURRENT:.4e}" in lines
    assert "vvint vint_source 0 0.8700" in lines
    assert not any(line.startswith("vvp ") or line.startswith("xcpdiode") for line in lines)
    assert oscillator.diode("cpdiode", "ib_cp") in oscillator.stage_lines(corner_at(tmp_path))
