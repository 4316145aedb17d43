# ------------------------------------------------------------------------------
# test_wake.py : lock point, wake figures and hold droop
# ------------------------------------------------------------------------------

import math
from pathlib import Path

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


@pytest.mark.parametrize("top, expected", [(4.3e9, 20), (4.05e9, 3), (3.98e9, 0), (4.95e9, 63)])
def test_lock_point_settles_wherever_the_target_lies(monkeypatch, tmp_path, top, expected):
    # the bank's top near or beyond 4.0 GHz, where three probe rounds did not settle
    runs = []

    def sweep(corner, folder, codes, points):
        runs.append(list(codes))
        found = {code: [top - 15e6 * code + 100e6 * (vint - 0.85) for vint, _ in points] for code in codes}
        return found, None, None

    monkeypatch.setattr(wake.oscillator, "sweep", sweep)
    code, vint, frequency = wake.lock_point(None, tmp_path)
    assert code == expected
    assert frequency == pytest.approx(top - 15e6 * code)
    assert top - 15e6 * code + 100e6 * (vint - 0.85) == pytest.approx(4.0e9, abs=1e3)
    assert len(runs) <= 9


def test_lock_point_fails_with_the_reason_outside_the_window(monkeypatch, tmp_path):
    def sweep(corner, folder, codes, points):
        return {code: [4.6e9 - 1e6 * code + 1e6 * vint for vint, _ in points] for code in codes}, None, None

    monkeypatch.setattr(wake.oscillator, "sweep", sweep)
    with pytest.raises(MeasureError, match="outside the window"):
        wake.lock_point(None, tmp_path)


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


def wake_data(release, first, second, run_at, vp_step, vdd=1.8, vint_step=0.0, clock_from=0.0):
    """Reference edges at release and one and two periods on, fb edges late by
    first and second, run rising at run_at after release, vp stepping by vp_step
    at the first comparison, and vint by vint_step 0.2 ns after run rose, under
    a 4 mV ripple at 4.0 GHz. The feedback clock toggles from clock_from, with
    a 50 mV ripple before."""
    time = np.arange(0, release + 2 * PERIOD + 1e-9, 5e-12)
    ref = np.zeros_like(time)
    for edge in (release, release + PERIOD, release + 2 * PERIOD):
        ref += ramp(time, edge, 0, vdd) - ramp(time, edge + PERIOD / 2, 0, vdd)
    fb = np.full_like(time, 1.5)
    for edge, error in ((release + PERIOD, first), (release + 2 * PERIOD, second)):
        fb -= ramp(time, edge + error - 4e-9, 0, 1.5) - ramp(time, edge + error, 0, 1.5)
    run = ramp(time, release + run_at, 0, 1.5)
    vp = 0.9 + ramp(time, release + PERIOD, 0, vp_step, edge=0.2e-9)
    vint = 0.85 + ramp(time, release + run_at + 0.2e-9, 0, vint_step, edge=0.1e-9) + 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    clock = 0.8 + 0.6 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.3))
    clock = np.where(time >= clock_from, clock, 0.8 + 0.05 * np.sin(2 * np.pi * 4e9 * time))
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(run)": run, "v(vp)": vp, "v(vint)": vint,
            wake.FEEDBACK_CLOCK: clock}


def test_wake_figures_known_answer():
    release = 6e-9
    data = wake_data(release, 180 * PS, 150 * PS, 4.2e-9, 0.3, vint_step=1.5e-3)
    errors, excursion, run, step = wake.wake_figures(data, 1.8, release)
    assert errors == pytest.approx([180 * PS, 150 * PS], abs=0.5 * PS)
    assert excursion == pytest.approx((0.0, 0.3), abs=1e-6)
    assert run == pytest.approx(4.2e-9 + 25e-12, abs=1 * PS)
    assert step == pytest.approx(1.5e-3, abs=0.05e-3)


def test_wake_figures_early_edge_and_falling_vp():
    release = 6.1e-9
    data = wake_data(release, -230 * PS, -120 * PS, 4.2e-9, -0.4, vint_step=-0.7e-3)
    errors, excursion, _, step = wake.wake_figures(data, 1.8, release)
    assert errors == pytest.approx([-230 * PS, -120 * PS], abs=0.5 * PS)
    assert excursion == pytest.approx((-0.4, 0.0), abs=1e-6)
    assert step == pytest.approx(-0.7e-3, abs=0.05e-3)


def test_wake_figures_fail_while_the_divider_has_not_started():
    release = 6e-9
    assert wake.wake_figures(wake_data(release, 50 * PS, 40 * PS, 4.2e-9, 0.1, clock_from=3e-9), 1.8, release)
    for start in (5e-9, 8e-9):
        with pytest.raises(MeasureError, match="feedback clock"):
            wake.wake_figures(wake_data(release, 50 * PS, 40 * PS, 4.2e-9, 0.1, clock_from=start), 1.8, release)


def test_clock_check_needs_the_rate_and_a_run_around_release():
    time = np.arange(0, 12e-9, 5e-12)
    slow = 0.8 + 0.6 * np.sign(np.sin(2 * np.pi * 1.6e9 * time + 0.3))
    with pytest.raises(MeasureError, match="toggle"):
        wake.clock_running(time, slow, 6e-9)
    good = 0.8 + 0.6 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.3))
    wake.clock_running(time, good, 6e-9)
    with pytest.raises(MeasureError):
        wake.clock_running(time, good, 1e-9)
    with pytest.raises(MeasureError):
        wake.clock_running(time, good, 12e-9)


def test_hold_step_needs_both_windows():
    time = np.linspace(0, 10e-9, 2001)
    vint = np.full_like(time, 0.85)
    assert wake.hold_step(time, vint, 5e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        wake.hold_step(time, vint, 0.5e-9)
    with pytest.raises(MeasureError):
        wake.hold_step(time, vint, 9e-9)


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


# ------------------------------------------------------------------------------
# Phase search
# ------------------------------------------------------------------------------

def sawtooth(wrap, top):
    """First error that falls one ps per ps of phase and jumps up to top at wrap."""
    def error(phase):
        return top - ((phase - wrap) % (500 * PS))
    return error


def test_wraps_between_a_fall_and_a_jump():
    assert wake.wraps_between((0.0, 100 * PS), (250 * PS, -150 * PS)) == 0
    assert wake.wraps_between((0.0, -100 * PS), (250 * PS, 150 * PS)) == 1
    with pytest.raises(MeasureError):
        wake.wraps_between((0.0, 100 * PS), (250 * PS, 100 * PS))
    with pytest.raises(MeasureError):
        wake.wraps_between((250 * PS, 0.0), (0.0, 0.0))


def test_bracket_finds_the_wrap_in_either_half():
    for wrap in (130 * PS, 370 * PS):
        error = sawtooth(wrap, 280 * PS)
        samples = {phase: error(phase) for phase in (0.0, 250 * PS)}
        before, after = wake.bracket(samples)
        assert before[0] < wrap < after[0]
        assert after[0] - before[0] == pytest.approx(250 * PS)
        assert wake.bracket(dict(reversed(list(samples.items())))) == (before, after)


def test_bracket_of_garbled_samples_fails():
    with pytest.raises(MeasureError):
        wake.bracket({0.0: 100 * PS})
    with pytest.raises(MeasureError):
        wake.bracket({0.0: 100 * PS, 250 * PS: math.nan})
    with pytest.raises(MeasureError):
        wake.bracket({0.0: 100 * PS, 600 * PS: -150 * PS})
    with pytest.raises(MeasureError):
        wake.bracket({0.0: 100 * PS, 250 * PS: 100 * PS})


def run_counter(error):
    calls = []

    def run_phases(phases):
        calls.append(list(phases))
        return [error(phase) for phase in phases]
    return run_phases, calls


def test_search_shows_a_met_budget_tightly():
    # worst errors +260 and -240 ps, wrap at 310 ps
    run_phases, calls = run_counter(sawtooth(310 * PS, 260 * PS))
    samples, (before, after), outcome = wake.search(run_phases)
    early, late = wake.extremes(list(samples.values()))
    assert outcome == "met"
    assert calls[0] == [0.0, 250 * PS] and all(len(call) == 1 for call in calls[1:])
    assert before[0] < 310 * PS < after[0]
    assert -240 * PS - (after[0] - before[0]) <= early <= -240 * PS
    assert 260 * PS <= late <= 260 * PS + (after[0] - before[0])


def test_search_shows_a_miss_on_either_side():
    # worst late +340 ps, then worst early -330 ps
    run_phases, _ = run_counter(sawtooth(60 * PS, 340 * PS))
    samples, _, outcome = wake.search(run_phases)
    assert outcome == "missed"
    assert max(samples.values()) > 300 * PS
    run_phases, _ = run_counter(sawtooth(200 * PS, 170 * PS))
    samples, _, outcome = wake.search(run_phases)
    assert outcome == "missed"
    assert min(samples.values()) < -300 * PS


def test_search_decides_an_end_near_the_budget():
    # worst early -292 ps, 8 ps inside, wrap at 346 ps: undecided at a 16 ps bracket
    run_phases, calls = run_counter(sawtooth(346 * PS, 208 * PS))
    samples, (before, after), outcome = wake.search(run_phases)
    early, _ = wake.extremes(list(samples.values()))
    assert outcome == "met"
    assert len(samples) == 7
    assert after[0] - before[0] == pytest.approx(250 * PS / 32)
    assert -300 * PS <= early <= -292 * PS
    _, _, coarse = wake.search(run_counter(sawtooth(346 * PS, 208 * PS))[0], width=16 * PS, runs=6)
    assert coarse == "open"


def test_search_stops_at_its_run_cap_when_undecided():
    # worst late exactly at the budget, so no bracket decides it
    run_phases, calls = run_counter(sawtooth(123 * PS, 300 * PS))
    samples, (before, after), outcome = wake.search(run_phases, width=0.0, runs=6)
    assert len(samples) == 6
    assert outcome == "open"
    assert after[0] - before[0] == pytest.approx(250 * PS / 16)


def test_worst_keeps_sign_in_either_order():
    assert wake.worst([0.4e-3, -1.2e-3, 0.9e-3]) == -1.2e-3
    assert wake.worst([0.9e-3, -1.2e-3, 0.4e-3][::-1]) == -1.2e-3
    assert wake.worst([-0.3e-3, 1.6e-3]) == 1.6e-3
    with pytest.raises(MeasureError):
        wake.worst([])
    with pytest.raises(MeasureError):
        wake.worst([1e-3, math.nan])


def test_vp_excursion_both_ways_and_start_outside_fails():
    time = np.linspace(0, 10e-9, 1001)
    vp = 0.9 + 0.2 * np.sin(2 * np.pi * 0.25e9 * (time - 2e-9)) * (time > 2e-9) - 0.1 * (time > 8e-9)
    low, high = wake.vp_excursion(time, vp, 2e-9)
    assert (low, high) == pytest.approx((-0.3, 0.2), abs=2e-3)
    with pytest.raises(MeasureError):
        wake.vp_excursion(time, np.zeros(1001), 11e-9)
    with pytest.raises(MeasureError):
        wake.vp_excursion(time[::-1], np.zeros(1001), 1e-9)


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
        wake.hold_droop(tmp_path, 0.85)


# ------------------------------------------------------------------------------
# Pump matching
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases" / "pump"


def test_matched_range_of_known_currents_in_either_direction():
    # UP falls 0.5 per volt above vref, so UP and DN part by 3 % at 59.11 mV
    offsets = np.round(np.arange(-0.8, 0.8001, 0.01), 4)
    down = np.full_like(offsets, 600e-6)
    up = 600e-6 * (1 - 0.5 * np.clip(offsets, 0, None))
    low, high = wake.matched_range(offsets, up, down)
    assert low == pytest.approx(-0.8)
    assert high == pytest.approx(0.03 / 0.5075, abs=0.2e-3)
    # the same with DN falling below vref and the roles swapped
    low, high = wake.matched_range(-offsets[::-1], down, up[::-1])
    assert (low, high) == pytest.approx((-0.03 / 0.5075, 0.8), abs=0.2e-3)


def test_matched_range_ends_where_a_pump_stops():
    offsets = np.linspace(-0.5, 0.5, 101)
    up = np.where(offsets > 0.2, -1e-6, 600e-6)
    low, high = wake.matched_range(offsets, up, np.full_like(offsets, 600e-6))
    assert low == pytest.approx(-0.5)
    assert 0.19 <= high <= 0.2


def test_matched_range_of_garbled_or_unmatched_pumps_fails():
    offsets = np.linspace(-0.5, 0.5, 101)
    flat = np.full_like(offsets, 600e-6)
    with pytest.raises(MeasureError, match="at vref"):
        wake.matched_range(offsets, flat * 1.05, flat)
    with pytest.raises(MeasureError):
        wake.matched_range(offsets + 0.6, flat, flat)
    broken = flat.copy()
    broken[40] = math.nan
    with pytest.raises(MeasureError):
        wake.matched_range(offsets, broken, flat)
    with pytest.raises(MeasureError):
        wake.matched_range(offsets[:-1], flat, flat)


def test_pump_currents_read_a_run():
    held, settled = wake.pump_currents(CASES, (CASES / "pump.log").read_text())
    offsets, up, down = held
    assert offsets[0] == pytest.approx(-0.8) and offsets[-1] == pytest.approx(0.8)
    assert up[offsets.size // 2 + 10] == pytest.approx(600e-6 * 0.95)
    assert np.all(down == pytest.approx(600e-6))
    assert wake.matched_range(*held)[1] == pytest.approx(0.03 / 0.5075, abs=0.2e-3)
    assert wake.matched_range(*settled) == pytest.approx((-0.8, 0.5956), abs=1e-3)


def test_pump_currents_of_a_short_or_missing_run_fail(tmp_path):
    log = (CASES / "pump.log").read_text()
    with pytest.raises(MeasureError):
        wake.pump_currents(CASES, "\n".join(log.splitlines()[:-1]))
    with pytest.raises(Exception):
        wake.pump_currents(CASES, log.replace("pump_vref_v", "pump_vref"))
    with pytest.raises(Exception):
        wake.pump_currents(tmp_path, log)


def test_swing_outside_the_matched_range_fails_on_either_side():
    matched = (-0.45, 0.31)
    wake.inside_match("model's", -0.30, 0.30, matched)
    with pytest.raises(MeasureError, match="matched range"):
        wake.inside_match("model's", -0.10, 0.32, matched)
    with pytest.raises(MeasureError, match="matched range"):
        wake.inside_match("transistor wake's", -0.46, 0.10, matched)
