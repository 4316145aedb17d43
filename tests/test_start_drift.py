# ------------------------------------------------------------------------------
# test_start_drift.py : oscillator drift after start in the relock model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import model
from model.drift import Drift
from model.parameters import ModelError, Parameters

BASE = dict(
    kp_hz_per_v=80e6, ki_hz_per_v=90e6, ip_a=500e-6, ii_a=500e-6,
    r_ohm=19.6e3, cp_f=0.52e-12, ci_f=13e-12, reset_s=150e-12, loop_delay_s=1e-9,
    hold_droop_v=0.0, wake_early_s=0.0, wake_late_s=0.0, startup_s=40e-9, release_s=152e-9,
    kp_fast_share=0.7, kp_bias_tau_s=8e-9, ki_fast_share=0.75, ki_bias_tau_s=8e-9,
)
ENABLE = 48e-9
F0 = 4.0e9


def loop_with(**changes):
    return Parameters(**dict(BASE, **changes))


def open_loop():
    """The same loop with pumps too weak to move the oscillator."""
    return loop_with(ip_a=1e-18, ii_a=1e-18)


# ------------------------------------------------------------------------------
# Phase of the drift
# ------------------------------------------------------------------------------

def test_cycles_of_a_known_ramp_and_hold():
    # 0 Hz at the enable, -4 MHz at 1 us, held after
    drift = Drift([0.0, 1e-6], [0.0, -4e6], enable_s=ENABLE)
    assert drift.cycles(ENABLE, ENABLE + 1e-6) == pytest.approx(-2.0, rel=1e-12)
    assert drift.cycles(ENABLE + 1e-6, ENABLE + 2e-6) == pytest.approx(-4.0, rel=1e-12)
    assert drift.cycles(ENABLE + 0.5e-6, ENABLE + 1.5e-6) == pytest.approx(-1.5 - 2.0, rel=1e-12)
    assert drift.offset(ENABLE + 0.25e-6) == pytest.approx(-1e6)
    assert drift.offset(ENABLE + 5e-6) == pytest.approx(-4e6)


def test_cycles_add_over_segments_in_either_direction():
    drift = Drift([0.0, 0.2e-6, 0.9e-6, 2e-6], [6e6, -3e6, 1e6, 0.5e6])
    whole = drift.cycles(0.1e-6, 1.7e-6)
    parts = drift.cycles(0.1e-6, 0.5e-6) + drift.cycles(0.5e-6, 1.7e-6)
    assert whole == pytest.approx(parts, rel=1e-12)
    assert drift.cycles(1.7e-6, 0.1e-6) == pytest.approx(-whole, rel=1e-12)
    # a fine trapezoid of the same offsets
    grid = np.linspace(0.1e-6, 1.7e-6, 160001)
    offsets = np.array([drift.offset(time) for time in grid])
    assert whole == pytest.approx(np.trapezoid(offsets, grid), rel=1e-9)


def test_garbled_drift_fails():
    cases = [
        ([], []),
        ([0.0, 1e-6], [1e6]),
        ([0.0, math.nan], [0.0, 1e6]),
        ([0.0, 1e-6], [0.0, math.inf]),
        ([0.0, 1e-6, 1e-6], [0.0, 1e6, 2e6]),
        ([1e-6, 0.0], [0.0, 1e6]),
        ([-1e-9, 1e-6], [0.0, 1e6]),
    ]
    for times, offsets in cases:
        with pytest.raises(ModelError):
            Drift(times, offsets)
    with pytest.raises(ModelError):
        Drift([0.0], [0.0], enable_s=math.nan)


def test_drift_before_the_enable_fails():
    drift = Drift([0.0, 1e-6], [0.0, 1e6], enable_s=ENABLE)
    with pytest.raises(ModelError):
        drift.cycles(ENABLE - 1e-9, ENABLE + 1e-9)


# ------------------------------------------------------------------------------
# Drift in the loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [3e6, -5e6])
def test_constant_offset_ramps_the_open_loop_phase(offset):
    # fb period 32 / (f0 + offset), so each comparison moves by 32 / (f0 + offset) - T
    p = open_loop()
    drift = Drift([0.0], [offset])
    edges = np.arange(12) * p.period_s + 100e-9
    trace = model.simulate(p, edges, first_fb_s=edges[0] + 20e-12, drift=drift)
    expected = 20e-12 + np.arange(12) * (32 / (F0 + offset) - p.period_s)
    assert trace.errors_s == pytest.approx(expected, abs=2e-15)


@pytest.mark.parametrize("offset", [4e6, -6e6])
def test_constant_offset_moves_the_first_edge_over_the_count(offset):
    # pumps off from release to the first comparison, so the count takes
    # f0 (t0 - release) / (f0 + offset) with the offset
    p = loop_with(release_s=152e-9, wake_early_s=-0.1e-9, wake_late_s=0.1e-9)
    drift = Drift([0.0], [offset], enable_s=ENABLE)
    settled = model.wake(p, 50e-12, stop_s=0.3e-6)
    drifting = model.wake(p, 50e-12, stop_s=0.3e-6, drift=drift)
    count = settled.errors_s[0] + 160e-9 - p.loop_delay_s - p.release_s
    moved = count * F0 / (F0 + offset) - count
    assert drifting.errors_s[0] - settled.errors_s[0] == pytest.approx(moved, abs=2e-15)
    assert math.copysign(1, moved) == -math.copysign(1, offset)


def test_constant_offset_is_taken_up_by_vint():
    # a type-2 loop ends with no phase error and vint Ki away by the offset
    p = loop_with(ip_a=500e-6, ii_a=500e-6)
    edges = np.arange(400) * p.period_s + 100e-9
    trace = model.simulate(p, edges, first_fb_s=edges[0], drift=Drift([0.0], [2e6]))
    assert abs(trace.errors_s[-1]) < 0.05e-12
    assert trace.vint_swing_v == pytest.approx(2e6 / p.ki_hz_per_v, rel=0.05)


def test_zero_drift_gives_the_relock_of_the_settled_oscillator():
    p = loop_with(hold_droop_v=1.8e-3, wake_early_s=-0.28e-9, wake_late_s=0.27e-9)
    still = Drift([0.0, 0.5e-6, 2e-6], [0.0, 0.0, 0.0], enable_s=ENABLE)
    assert model.relock(p, drift=still) == model.relock(p)
    error, swing = model.relock(p)
    assert error > 0 and swing > 0


def test_a_falling_oscillator_costs_relock_error():
    # a ramp of -3 MHz/us through the window leaves a steady lag of the loop
    p = loop_with(hold_droop_v=0.0, wake_early_s=0.0, wake_late_s=0.0)
    times = np.linspace(0.0, 2.2e-6, 23)
    falling = Drift(times, -3e12 * times, enable_s=ENABLE)
    settled, _ = model.relock(p)
    drifting, _ = model.relock(p, drift=falling)
    assert settled < 0.01e-12
    assert drifting > 10 * settled + 0.1e-12
