# ------------------------------------------------------------------------------
# test_tencycles.py : correction sign, reference wave and ten-cycle report
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import closedloop, tencycles
from pllbench.measure import MeasureError

PS = 1e-12


# ------------------------------------------------------------------------------
# Correction across the first comparison
# ------------------------------------------------------------------------------

REF = 26e-9
TIME = np.linspace(20e-9, 30e-9, 2001)


def stepped(size, at, drift=0.0, ripple=0.0):
    """A node at 0.9 V that drifts, carries a 4 GHz ripple and steps by size at the given time."""
    return 0.9 + drift * (TIME - TIME[0]) + size * (TIME >= at) + ripple * np.sin(2 * math.pi * 4e9 * TIME)


def test_late_start_steps_both_nodes_up():
    vp, vint = stepped(50e-3, REF + 50 * PS), stepped(4e-3, REF + 50 * PS)
    sign, steps = tencycles.correction(TIME, vp, vint, REF, REF + 100 * PS)
    assert sign == 1
    assert steps == pytest.approx([50e-3, 4e-3], abs=1e-6)


def test_oscillator_ripple_averages_out():
    vp, vint = stepped(50e-3, REF + 50 * PS, ripple=50e-3), stepped(4e-3, REF + 50 * PS, ripple=4e-3)
    sign, steps = tencycles.correction(TIME, vp, vint, REF, REF + 100 * PS)
    assert sign == 1
    assert steps == pytest.approx([50e-3, 4e-3], abs=2e-4)


def test_early_start_steps_both_nodes_down():
    vp, vint = stepped(-50e-3, REF + 50 * PS), stepped(-4e-3, REF + 50 * PS)
    sign, steps = tencycles.correction(TIME, vp, vint, REF, REF - 100 * PS)
    assert sign == 1
    assert steps == pytest.approx([-50e-3, -4e-3], abs=1e-6)


def test_swapped_or_dead_pumps_read_no_correction():
    up, down, flat = stepped(50e-3, REF), stepped(-50e-3, REF), stepped(0.0, REF, drift=1e5)
    small_up, small_down = stepped(4e-3, REF), stepped(-4e-3, REF)
    # swapped: a late start that lowers both nodes, an early one that raises them
    assert tencycles.correction(TIME, down, small_down, REF, REF + 100 * PS)[0] == -1
    assert tencycles.correction(TIME, up, small_up, REF, REF - 100 * PS)[0] == -1
    # a dead integral pump, then a dead proportional pump, in either case
    assert tencycles.correction(TIME, up, flat, REF, REF + 100 * PS)[0] == -1
    assert tencycles.correction(TIME, flat, small_up, REF, REF + 100 * PS)[0] == -1
    assert tencycles.correction(TIME, down, flat, REF, REF - 100 * PS)[0] == -1
    # a step a little under either floor
    assert tencycles.correction(TIME, stepped(9e-3, REF), small_up, REF, REF + 100 * PS)[0] == -1
    assert tencycles.correction(TIME, up, stepped(0.9e-3, REF), REF, REF + 100 * PS)[0] == -1


def test_correction_rejects_bad_input():
    vp, vint = stepped(50e-3, REF), stepped(4e-3, REF)
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp, vint, REF, REF)
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp, vint, TIME[0], TIME[0] + 100 * PS)
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp, vint, TIME[-1] - 0.5e-9, TIME[-1] - 0.4e-9)
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp[:-1], vint, REF, REF + 100 * PS)
    broken = vint.copy()
    broken[1000] = math.nan
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp, broken, REF, REF + 100 * PS)
    with pytest.raises(MeasureError):
        tencycles.correction(TIME, vp, vint, REF, math.nan)


# ------------------------------------------------------------------------------
# Reference wave
# ------------------------------------------------------------------------------

def pwl_points(text):
    values = [float(word) for word in text[4:-1].replace("{vdd}", "1").split()]
    return values[0::2], values[1::2]


def test_reference_wave_edges_and_cut():
    period = closedloop.PERIOD
    times, levels = pwl_points(tencycles.reference_wave([6e-9, 6e-9 + period], 6e-9 + period + 1e-9))
    assert np.all(np.diff(times) > 0)
    rising = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level == 1 and before == 0]
    assert rising == pytest.approx([6e-9 + closedloop.EDGE, 6e-9 + period + closedloop.EDGE])
    # cut while the second pulse is high, so the wave ends high
    assert times[-1] == pytest.approx(6e-9 + period + 1e-9)
    assert levels[-1] == 1


def test_reference_wave_rejects_overlapping_pulses():
    with pytest.raises(MeasureError):
        tencycles.reference_wave([6e-9, 6e-9 + 1e-9], 20e-9)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def case(sign, start, ratio=32):
    return {"errors": np.full(10, 100 * PS), "sign": sign, "steps": [50e-3, 4e-3],
            "start": start, "ratio": ratio, "counts": [ratio] * 10, "power": 0.0267}


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_report_needs_both_cases_for_the_sign():
    for late, early, both in ((1, 1, 1), (1, -1, -1), (-1, 1, -1), (-1, -1, -1)):
        found = figures(tencycles.report({"natural": 250 * PS, "late": case(late, 1e6), "early": case(early, 1e6)}))
        assert found["correction_sign"] == both
        assert found["correction_sign_late"] == late
        assert found["correction_sign_early"] == early


def test_report_keeps_sign_of_start_error_and_worst_count():
    for late, early in ((-2.25e6, 1.0e6), (1.0e6, -2.25e6)):
        found = figures(tencycles.report({"natural": 250 * PS, "late": case(1, late, 33), "early": case(1, early, 31)}))
        assert found["start_error_mhz"] == pytest.approx(-2.25)
    found = figures(tencycles.report({"natural": 250 * PS, "late": case(1, 0.0, 32), "early": case(1, 0.0, 30)}))
    assert found["divide_ratio"] == 30
    assert found["release_error_ps"] == pytest.approx(250.0)
    assert found["power_mw"] == pytest.approx(26.7)


def test_the_top_deck_takes_klu(tmp_path):
    from types import SimpleNamespace
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=1.8,
                             temp=27.0, name="tt", seed="")
    text = tencycles.top_deck(corner, "wake", 7, 0.85, [10e-9, 18e-9], 10e-9, 20e-9, tmp_path / "clkbuf.spice")
    assert ".option klu" in text.splitlines()
