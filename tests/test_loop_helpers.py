# ------------------------------------------------------------------------------
# test_loop_helpers.py : tuning fit, start phase and averaging
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench import closedloop, oscillator, tencycles
from pllbench.measure import MeasureError

SURFACE = {"f_fit": 4.01e9, "k_p": 60e6, "k_i": 150e6, "k_ii": -40e6, "k_pi": 5e6, "k_pp": 1e6}


def test_fit_recovers_a_known_surface():
    points = [(vint, vp) for vint in oscillator.FIT_VINT for vp in oscillator.FIT_VP]
    frequencies = [oscillator.surface(SURFACE, vint, vp) for vint, vp in points]
    found, residual = oscillator.fit(points, frequencies)
    for name, value in SURFACE.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1.0)
    assert residual < 1.0


def test_fit_needs_both_inputs():
    points = [(vint, 0.9) for vint in np.linspace(0.5, 1.2, 8)]
    with pytest.raises(MeasureError):
        oscillator.fit(points, [4e9] * len(points))
    with pytest.raises(MeasureError):
        oscillator.fit(points[:3], [4e9] * 3)


def test_solve_vint_meets_the_target():
    vint = oscillator.solve_vint(SURFACE, 0.9)
    assert oscillator.surface(SURFACE, vint, 0.9) == pytest.approx(4.0e9, abs=1e3)
    # 10 MHz low at vmid with 150 MHz/V falls about 67 mV below vmid
    assert vint == pytest.approx(0.85 - 0.0671, abs=2e-3)


def test_solve_vint_outside_the_window_fails():
    with pytest.raises(MeasureError):
        oscillator.solve_vint(dict(SURFACE, f_fit=4.5e9), 0.9)


def test_band_bits_msb_first():
    assert oscillator.bands(1) == [0, 0, 0, 0, 0, 1]
    assert oscillator.bands(32) == [1, 0, 0, 0, 0, 0]
    assert oscillator.bands(45) == [1, 0, 1, 1, 0, 1]


def test_settle_start_puts_fb_one_ns_late():
    cycles = closedloop.settle_start()
    # first rising fb edge where f0 t + start reaches a whole number of ratios
    first = (closedloop.RATIO - cycles) / oscillator.TARGET
    assert first - closedloop.FIRST_EDGE == pytest.approx(closedloop.START_ERROR, abs=1e-15)


def test_reference_pwl_edges():
    text = closedloop.reference_pwl([2e-9, 10e-9], 20e-9, high="1.8")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    rising = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level == 1.8 and before == 0]
    assert rising == pytest.approx([2e-9 + closedloop.EDGE, 10e-9 + closedloop.EDGE])


def test_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([2.0, 2.0, 2.0, 2.0])
    assert tencycles.average(time, value) == pytest.approx(2.0)
    ramp = np.array([0.0, 1.0, 1.5, 4.0])
    assert tencycles.average(time, ramp) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        tencycles.average(np.array([1.0]), np.array([1.0]))
