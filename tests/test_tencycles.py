# ------------------------------------------------------------------------------
# test_tencycles.py : correction sign, reference wave and ten-cycle report
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import closedloop, tencycles
from pllbench.measure import MeasureError

PS = 1e-12


def drift(first, step, count=10):
    return first + step * np.arange(count)


# ------------------------------------------------------------------------------
# Correction against the open-loop twin
# ------------------------------------------------------------------------------

def test_late_start_pulled_early_corrects():
    twin = drift(100 * PS, 2 * PS)
    closed = twin - np.linspace(0, 40 * PS, 10)
    sign, pull = tencycles.correction(closed, twin)
    assert sign == 1
    assert pull == pytest.approx(-40 * PS, abs=1e-16)


def test_early_start_pulled_late_corrects():
    twin = drift(-100 * PS, -2 * PS)
    closed = twin + np.linspace(0, 40 * PS, 10)
    sign, pull = tencycles.correction(closed, twin)
    assert sign == 1
    assert pull == pytest.approx(40 * PS, abs=1e-16)


def test_dead_pumps_read_no_correction():
    # A start error that drifts toward zero on its own is no correction.
    twin = drift(100 * PS, -5 * PS)
    sign, pull = tencycles.correction(twin.copy(), twin)
    assert sign == -1
    assert pull == 0


def test_wrong_way_and_too_small_pulls_fail():
    twin = drift(100 * PS, 0.0)
    assert tencycles.correction(twin + np.linspace(0, 40 * PS, 10), twin)[0] == -1
    assert tencycles.correction(twin - np.linspace(0, 5 * PS, 10), twin)[0] == -1
    early = drift(-100 * PS, 0.0)
    assert tencycles.correction(early - np.linspace(0, 40 * PS, 10), early)[0] == -1


def test_correction_rejects_bad_input():
    twin = drift(100 * PS, 0.0)
    with pytest.raises(MeasureError):
        tencycles.correction(twin[:2], twin[:2])
    with pytest.raises(MeasureError):
        tencycles.correction(twin, twin[:9])
    with pytest.raises(MeasureError):
        tencycles.correction(twin + 20 * PS, twin)
    with pytest.raises(MeasureError):
        tencycles.correction(np.zeros(10), np.zeros(10))
    broken = twin.copy()
    broken[4] = math.nan
    with pytest.raises(MeasureError):
        tencycles.correction(broken, twin)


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
    return {"errors": np.full(10, 100 * PS), "twin": np.full(10, 100 * PS), "sign": sign, "pull": -30 * PS,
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
