# ------------------------------------------------------------------------------
# test_tencycles.py : correction sign, reference wave and ten-cycle report
# ------------------------------------------------------------------------------

import math
from pathlib import Path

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


def found_of(late, early, natural=250 * PS, plan=tencycles.COUNT_AND_SIGN, **others):
    return {"natural": natural, "vint": 0.7756, "probes": [(0.85, 6.7e6), (0.7756, 0.2e6)],
            "late": late, "early": early, "plan": plan, **others}


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_report_needs_both_cases_for_the_sign():
    for late, early, both in ((1, 1, 1), (1, -1, -1), (-1, 1, -1), (-1, -1, -1)):
        found = figures(tencycles.report(found_of(case(late, 1e6), case(early, 1e6))))
        assert found["correction_sign"] == both
        assert found["correction_sign_late"] == late
        assert found["correction_sign_early"] == early


def test_report_keeps_sign_of_start_error_and_worst_count():
    for late, early in ((-2.25e6, 1.0e6), (1.0e6, -2.25e6)):
        found = figures(tencycles.report(found_of(case(1, late, 33), case(1, early, 31))))
        assert found["start_error_mhz"] == pytest.approx(-2.25)
    both_counted = {"late": (100 * PS, tencycles.TEN_CYCLES), "early": (-100 * PS, tencycles.TEN_CYCLES)}
    for late, early in ((32, 30), (30, 32)):
        found = figures(tencycles.report(found_of(case(1, 0.0, late), case(1, 0.0, early), plan=both_counted)))
        assert found["divide_ratio"] == 30
    found = figures(tencycles.report(found_of(case(1, 0.0, 32), case(1, 0.0, 30))))
    assert found["divide_ratio"] == 32  # the early run is read for its sign alone
    assert found["release_error_ps"] == pytest.approx(250.0)
    assert found["power_mw"] == pytest.approx(26.7)
    assert found["fit_start_error_mhz"] == pytest.approx(6.7)
    assert found["start_vint_v"] == pytest.approx(0.7756)


# ------------------------------------------------------------------------------
# Start in lock
# ------------------------------------------------------------------------------

TARGET = 4.0e9


def test_correction_moves_vint_against_the_error():
    assert tencycles.corrected_vint(0.85, 6.7e6, 90e6) == pytest.approx(0.85 - 6.7 / 90, abs=1e-12)
    assert tencycles.corrected_vint(0.85, -4.5e6, 90e6) == pytest.approx(0.90, abs=1e-12)


@pytest.mark.parametrize("vint, error, ki", [(0.85, 6.7e6, 0.0), (0.85, 6.7e6, -90e6), (0.85, math.nan, 90e6),
                                             (math.nan, 6.7e6, 90e6), (0.85, 6.7e6, math.inf)])
def test_correction_rejects_bad_input(vint, error, ki):
    with pytest.raises(MeasureError):
        tencycles.corrected_vint(vint, error, ki)


def test_start_error_reads_the_warm_cycles():
    release = closedloop.FIRST_EDGE + tencycles.RELEASE_EDGE * closedloop.PERIOD
    time = np.arange(0.0, release + 1e-12, 1e-12)
    # 20 MHz off before WARM, 6.7 MHz off over the window that counts
    frequency = np.where(time < tencycles.WARM, TARGET + 20e6, TARGET + 6.7e6)
    phase = 2 * math.pi * np.cumsum(frequency) * 1e-12
    data = {"time": time, "dd": np.sin(phase)}
    assert tencycles.start_error(data, release) == pytest.approx(6.7e6, abs=0.1e6)
    data["dd"] = np.sin(2 * math.pi * (TARGET - 3e6) * time)
    assert tencycles.start_error(data, release) == pytest.approx(-3e6, abs=0.1e6)
    with pytest.raises(MeasureError):
        tencycles.start_error({"time": time, "dd": np.zeros_like(time)}, release)


def test_start_limit():
    assert tencycles.check_start(4.9e6) == 4.9e6
    assert tencycles.check_start(-4.9e6) == -4.9e6
    for error in (5.1e6, -5.1e6, math.nan):
        with pytest.raises(MeasureError):
            tencycles.check_start(error)


def test_worst_start_in_both_orders():
    for late, early in ((-6.0e6, 2.0e6), (2.0e6, -6.0e6)):
        assert tencycles.worst_start(found_of(case(1, late), case(1, early))) == -6.0e6
    # a sign run's start counts as well
    found = found_of(case(1, 1.0e6), case(1, 2.0e6), plan=tencycles.SIGN_AND_SMALL_START,
                     small_late=case(1, -3.0e6), small_early=case(1, 0.5e6))
    assert tencycles.worst_start(found) == -3.0e6
    found["late"]["start"] = 3.5e6
    assert tencycles.worst_start(found) == 3.5e6


class Deck:
    """The top deck's start error as a straight line of vint, with the probes it was asked for."""

    def __init__(self, offset, ki):
        self.offset, self.ki, self.asked = offset, ki, []

    def probe(self, vint, full, number):
        self.asked.append((number, vint, full))
        return self.offset + self.ki * (vint - 0.85), (250 * PS if full else None)


def tuned(monkeypatch, offset, ki, vint=0.85):
    """Runs tuned against a Deck, the two short probes first, as the loop bench runs them."""
    monkeypatch.setattr(tencycles, "clkbuf_file", lambda folder, root: Path(folder) / "clkbuf_16.spice")
    monkeypatch.setenv("PDK_ROOT", "nokit")
    runs = tencycles.Runs(None, "ten", 12, vint)
    deck = Deck(offset, ki)
    monkeypatch.setattr(runs, "probe", deck.probe)
    points = runs.first_points()
    runs.tune([(point, runs.probe(point, False, number)[0]) for number, point in enumerate(points)])
    return runs, deck


def test_first_points_step_toward_vmid(monkeypatch):
    runs, _ = tuned(monkeypatch, 0.0, 135e6, vint=0.70)
    assert runs.first_points() == pytest.approx([0.70, 0.74])
    runs, _ = tuned(monkeypatch, 0.0, 135e6, vint=1.05)
    assert runs.first_points() == pytest.approx([1.05, 1.01])


def test_tune_takes_the_deck_slope(monkeypatch):
    runs, deck = tuned(monkeypatch, -6.7e6, 135e6, vint=0.85)
    assert [full for _, _, full in deck.asked] == [False, False, True]
    assert runs.vint == pytest.approx(0.85 + 6.7 / 135, abs=1e-9)
    assert abs(runs.probes[-1][1]) < 1.0
    assert runs.natural == pytest.approx(250 * PS)
    assert runs.cases() == pytest.approx({"late": 150 * PS, "early": 350 * PS})
    # a fast start lowers vint
    runs, _ = tuned(monkeypatch, 10.1e6, 135e6, vint=0.85)
    assert runs.vint == pytest.approx(0.85 - 10.1 / 135, abs=1e-9)


def test_tune_steps_again_on_a_curved_deck(monkeypatch):
    # the first step lands 3.5 MHz past the target, the second within the aim
    class Curved(Deck):
        def probe(self, vint, full, number):
            self.asked.append((number, vint, full))
            return -10e6 + 80e6 * (vint - 0.85) + 800e6 * (vint - 0.85) ** 2, (250 * PS if full else None)

    monkeypatch.setattr(tencycles, "clkbuf_file", lambda folder, root: Path(folder) / "clkbuf_16.spice")
    monkeypatch.setenv("PDK_ROOT", "nokit")
    runs = tencycles.Runs(None, "ten", 12, 0.85)
    deck = Curved(0.0, 0.0)
    monkeypatch.setattr(runs, "probe", deck.probe)
    runs.tune([(point, runs.probe(point, False, number)[0]) for number, point in enumerate(runs.first_points())])
    assert [number for number, _, _ in deck.asked] == [0, 1, 2, 3]
    assert abs(runs.probes[-1][1]) < tencycles.START_AIM
    assert len(runs.probes) == 4


def test_tune_keeps_a_start_already_in_lock(monkeypatch):
    runs, deck = tuned(monkeypatch, 0.4e6, 135e6)
    assert runs.vint == 0.85
    assert deck.asked[-1] == (2, 0.85, True)


def test_slope_of_two_probes():
    assert tencycles.slope([(0.90, 4.0e6), (0.85, -2.75e6)]) == pytest.approx(135e6, rel=1e-9)
    assert tencycles.slope([(0.85, -2.75e6), (0.90, 4.0e6)]) == pytest.approx(135e6, rel=1e-9)
    with pytest.raises(MeasureError):
        tencycles.slope([(0.85, -6.7e6), (0.85, -6.6e6)])


def test_tune_fails_on_a_deck_that_does_not_tune(monkeypatch):
    with pytest.raises(MeasureError):
        tuned(monkeypatch, -6.7e6, -135e6)
    with pytest.raises(MeasureError):
        tuned(monkeypatch, -6.7e6, 0.0)


def test_the_top_deck_takes_the_sparse_solver(tmp_path):
    from types import SimpleNamespace
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=1.8,
                             temp=27.0, name="tt", seed="")
    text = tencycles.top_deck(corner, "wake", 7, 0.85, [10e-9, 18e-9], 10e-9, 20e-9, tmp_path / "clkbuf.spice")
    lines = text.splitlines()
    assert ".option klu" not in lines
    assert any(line.startswith(".option") and "itl4=200" in line for line in lines)
    assert lines.index("rusage tranpoints traniter trantime") == lines.index("run") + 1


# ------------------------------------------------------------------------------
# Small start against the model
# ------------------------------------------------------------------------------

START = tencycles.SMALL_START
# the loop's own response, and a drift that both runs share
RESPONSE = START * np.array([1.0, 0.9, 0.76, 0.62, 0.48, 0.35, 0.24, 0.14, 0.06, -0.02,
                             -0.08, -0.12, -0.16, -0.19, -0.21, -0.22, -0.23, -0.23, -0.22, -0.21])
DRIFT = -14.4e-12 * (1 - np.exp(-np.arange(RESPONSE.size) / 6))


def test_half_difference_removes_the_shared_drift():
    late, early = DRIFT + RESPONSE, DRIFT - RESPONSE
    assert tencycles.half_difference(late, early) == pytest.approx(RESPONSE, abs=1e-18)


def test_half_difference_of_swapped_or_misplaced_runs_fails():
    late, early = DRIFT + RESPONSE, DRIFT - RESPONSE
    with pytest.raises(MeasureError):
        tencycles.half_difference(early, late)
    # a start twice the one set
    with pytest.raises(MeasureError):
        tencycles.half_difference(DRIFT + 2 * RESPONSE, DRIFT - 2 * RESPONSE)
    # a start 2 ps off passes, 4 ps off does not
    assert tencycles.half_difference(late + 2e-12, early - 2e-12)[0] == pytest.approx(START + 2e-12)
    with pytest.raises(MeasureError):
        tencycles.half_difference(late + 4e-12, early - 4e-12)


def test_half_difference_with_a_missing_or_broken_cycle_fails():
    late, early = DRIFT + RESPONSE, DRIFT - RESPONSE
    with pytest.raises(MeasureError):
        tencycles.half_difference(late[:-1], early)
    with pytest.raises(MeasureError):
        tencycles.half_difference(late, early[:-1])
    broken = late.copy()
    broken[7] = math.nan
    with pytest.raises(MeasureError):
        tencycles.half_difference(broken, early)
    with pytest.raises(MeasureError):
        tencycles.half_difference(late[:1], early[:1])
    with pytest.raises(MeasureError):
        tencycles.half_difference(None, early)


def test_largest_difference_in_percent_of_the_start():
    # 3.6 ps off at cycle 17 of a 30 ps start
    predicted = RESPONSE.copy()
    predicted[17] += 3.6e-12
    pct, worst = tencycles.start_error_pct(predicted, RESPONSE)
    assert pct == pytest.approx(12.0, rel=1e-9)
    assert worst == 17


def test_largest_difference_in_either_order_and_sign():
    # 1.5 ps at cycle 3 and -2.4 ps at cycle 15, then the same sizes the other way round
    for first, second, worst, pct in ((1.5e-12, -2.4e-12, 15, 8.0), (-2.4e-12, 1.5e-12, 3, 8.0)):
        predicted = RESPONSE.copy()
        predicted[3] += first
        predicted[15] += second
        assert tencycles.start_error_pct(predicted, RESPONSE) == (pytest.approx(pct, rel=1e-9), worst)
        assert tencycles.start_error_pct(RESPONSE, predicted)[1] == worst


def test_largest_difference_needs_every_cycle():
    with pytest.raises(MeasureError):
        tencycles.start_error_pct(RESPONSE[:-1], RESPONSE)
    with pytest.raises(MeasureError):
        tencycles.start_error_pct(RESPONSE, RESPONSE[:-1])
    broken = RESPONSE.copy()
    broken[12] = math.inf
    with pytest.raises(MeasureError):
        tencycles.start_error_pct(RESPONSE, broken)
    with pytest.raises(MeasureError):
        tencycles.start_error_pct(RESPONSE, np.zeros_like(RESPONSE))


def fast_loop():
    """A proportional loop whose filter settles within a fraction of a cycle, so each
    comparison takes the error down by Kp Ip R / f0 (0.2 here)."""
    import model
    return model.Parameters(kp_hz_per_v=100e6, ki_hz_per_v=0.0, ip_a=500e-6, ii_a=375e-6, r_ohm=16e3,
                            cp_f=0.005e-12, ci_f=11e-12, reset_s=150e-12, loop_delay_s=0.5e-9,
                            kp_fast_share=1.0, kp_bias_tau_s=1e-9, ki_fast_share=1.0, ki_bias_tau_s=1e-9)


def test_model_half_difference_known_answer():
    found = tencycles.model_half_difference(fast_loop(), START, 8)
    assert found == pytest.approx(START * 0.8 ** np.arange(8), rel=1e-3)


def test_model_half_difference_of_the_tt_constants_undershoots():
    import model
    p = model.Parameters(kp_hz_per_v=106e6, ki_hz_per_v=100e6, ip_a=611e-6, ii_a=375e-6, r_ohm=12.8e3,
                         cp_f=0.6e-12, ci_f=11.3e-12, reset_s=150e-12, loop_delay_s=0.5e-9,
                         kp_fast_share=1.0, kp_bias_tau_s=1e-9, ki_fast_share=1.0, ki_bias_tau_s=1e-9)
    found = tencycles.model_half_difference(p, START, tencycles.SMALL_START_CYCLES)
    assert found.size == tencycles.SMALL_START_CYCLES
    assert found[0] == pytest.approx(START, abs=1e-18)
    assert np.min(found) == pytest.approx(-3.2e-12, abs=0.1e-12)
    # the half difference cancels the pulse width's second-order term, so the response scales with the start
    assert tencycles.model_half_difference(p, 2 * START, 20) == pytest.approx(2 * found, rel=1e-6, abs=1e-16)
    for start in (0.0, -START, math.nan):
        with pytest.raises(MeasureError):
            tencycles.model_half_difference(p, start, 20)

    # a doublet of fast share 0.62 and 80 ns on both paths undershoots about twice as far
    slow = p.replace(kp_fast_share=0.62, kp_bias_tau_s=80e-9, ki_fast_share=0.62, ki_bias_tau_s=80e-9)
    deeper = tencycles.model_half_difference(slow, START, tencycles.SMALL_START_CYCLES)
    assert np.min(deeper) < 1.6 * np.min(found)


def test_small_start_compares_from_the_transistors_own_start():
    p = fast_loop()
    measured = START * 0.8 ** np.arange(20) + 0.5e-12
    late, early = DRIFT + measured, DRIFT - measured
    compared = tencycles.small_start(p, {"late": {"errors": late}, "early": {"errors": early}}, pair=("late", "early"))
    assert compared["predicted"][0] == pytest.approx(measured[0], abs=1e-18)
    # the model decays from 30.5 ps, the transistors stay 0.5 ps above a decay from 30 ps
    assert compared["worst"] == 19
    assert compared["pct"] == pytest.approx(0.5 * (1 - 0.8 ** 19) / 30.5 * 100, rel=1e-2)
    found = figures(tencycles.small_start_lines(compared))
    assert found["small_start_ps"] == pytest.approx(30.5)
    assert found["small_start_cycles"] == 20
    assert found["small_start_error_pct"] == pytest.approx(compared["pct"], abs=0.01)
    notes = [line for line in tencycles.small_start_lines(compared) if line.startswith("small start cycle ")]
    assert len(notes) == 20
    assert notes[0] == "small start cycle 0: half difference +30.50 ps, model +30.50 ps"


def test_fitted_gain_finds_the_factor_of_the_transistor_cycles():
    import model
    p = fast_loop().replace(kp_hz_per_v=50e6, ki_hz_per_v=20e6, cp_f=0.6e-12)
    for scale in (1.2, 0.85):
        stronger, tuning = tencycles.scaled_gains(p, None, scale)
        assert (stronger.kp_hz_per_v, tuning.ki_hz_per_v) == pytest.approx((50e6 * scale, 20e6 * scale))
        measured = tencycles.model_half_difference(stronger, START, 20, tuning)
        found, pct = tencycles.fitted_gain(p, measured, model.Tuning.linear(p))
        assert found == pytest.approx(scale, abs=1e-9)
        assert pct == pytest.approx(0, abs=1e-6)
    # a loop twice as strong lies past the grid
    measured = tencycles.model_half_difference(p.replace(kp_hz_per_v=100e6, ki_hz_per_v=40e6), START, 20)
    with pytest.raises(MeasureError, match="end of the grid"):
        tencycles.fitted_gain(p, measured)
    for broken in ([START], [START, math.nan, 0.0], "30 ps"):
        with pytest.raises(MeasureError):
            tencycles.fitted_gain(p, broken)


def planned(monkeypatch, plan, natural=120 * PS):
    monkeypatch.setattr(tencycles, "clkbuf_file", lambda folder, root: Path(folder) / "clkbuf_16.spice")
    monkeypatch.setenv("PDK_ROOT", "nokit")
    runs = tencycles.Runs(None, "ten", 12, 0.85, plan)
    runs.natural = natural
    return runs


def test_each_run_stops_after_what_it_reads(monkeypatch):
    period, release = closedloop.PERIOD, closedloop.FIRST_EDGE + tencycles.RELEASE_EDGE * closedloop.PERIOD
    runs = planned(monkeypatch, tencycles.SIGN_AND_SMALL_START)
    assert runs.cases() == pytest.approx({"small_late": 90 * PS, "small_early": 150 * PS,
                                          "late": 20 * PS, "early": 220 * PS})
    assert runs.stop("small_late") == pytest.approx(release + 21 * period + tencycles.CLOSED_TAIL)
    # a sign run stops SIGN_TAIL after the later edge: fb for the late run, ref for the early one
    assert runs.stop("late") == pytest.approx(release + period + 120 * PS + tencycles.SIGN_TAIL)
    assert runs.stop("early") == pytest.approx(release + period + 220 * PS + tencycles.SIGN_TAIL)
    # the edges reach past the stop, so the last count's closing fb edge has its reference
    assert max(runs.edges(runs.cases()["small_late"], 20)) > runs.stop("small_late")
    assert max(runs.edges(runs.cases()["late"])) > runs.stop("late")
    ten = planned(monkeypatch, tencycles.COUNT_AND_SIGN)
    assert ten.stop("late") == pytest.approx(release + 11 * period + tencycles.CLOSED_TAIL)
    assert len(runs.edges(0.0, 20)) == len(ten.edges(0.0, 10)) + 10


@pytest.mark.parametrize("plan", [
    {"late": (100 * PS, 10)},
    {"late": (100 * PS, 10), "early": (-100 * PS, 9)},
    {"late": (-100 * PS, 10), "early": (100 * PS, 10)},
    {"late": (0.0, 10), "early": (-100 * PS, 10)},
    {"late": (100 * PS, 0), "early": (-100 * PS, 0)},
])
def test_plans_that_cannot_give_the_count_and_sign_fail(monkeypatch, plan):
    with pytest.raises(MeasureError):
        planned(monkeypatch, plan)


def test_the_sign_runs_with_the_small_start_pair_report_both(monkeypatch):
    # the count from the twenty-cycle runs, the sign from the 100 ps runs, power from the first run counted
    small_late, small_early = case(-1, 0.3e6, 33), case(1, 0.2e6, 32)
    small_late["power"] = 0.0301
    late, early = case(1, -1.5e6), case(1, 0.4e6)
    for name in ("ratio", "counts", "power"):
        del late[name], early[name]
    found = found_of(late, early, plan=tencycles.SIGN_AND_SMALL_START, small_late=small_late, small_early=small_early)
    lines = tencycles.report(found)
    values = figures(lines)
    assert values["divide_ratio"] == 33
    assert values["correction_sign"] == 1
    assert values["correction_sign_small_late"] == -1
    assert values["power_mw"] == pytest.approx(30.1)
    assert values["start_error_mhz"] == pytest.approx(-1.5)
    assert not any(line.startswith("late cycle errors") for line in lines)
    assert any(line.startswith("small_late cycle errors") for line in lines)
    found["early"] = case(-1, 0.4e6)
    assert figures(tencycles.report(found))["correction_sign"] == -1


def test_twenty_counts_need_the_twenty_first_feedback_edge():
    fb = 18e-9 + np.arange(21) * closedloop.PERIOD
    counts = [32] * 20
    counts[16] = 31
    oscillator_edges = np.concatenate([first + np.arange(count) * (closedloop.PERIOD / count)
                                       for first, count in zip(fb[:-1], counts)])
    assert tencycles.counted_ratio(oscillator_edges, fb, 20) == (31, counts)
    # ten counts alone do not see the short one
    assert tencycles.counted_ratio(oscillator_edges, fb, 10)[0] == 32
    with pytest.raises(MeasureError):
        tencycles.counted_ratio(oscillator_edges, fb[:20], 20)


def sign_run(error, vp_step, vint_step, natural=120 * PS, vdd=1.8, lands=0.3e-9):
    """A sign run on a 1 ps grid: the reference moved so that the first comparison is error,
    the oscillator 1 MHz fast, and both tuning nodes stepping lands after the later edge."""
    period, release = closedloop.PERIOD, closedloop.FIRST_EDGE + tencycles.RELEASE_EDGE * closedloop.PERIOD
    fb = release + period + natural
    ref = fb - error
    stop = max(ref, fb) + tencycles.SIGN_TAIL
    time = np.arange(0.0, stop, 1e-12)
    later = max(ref, fb) + lands

    def pulses(edges, high):
        return np.where(np.any([(time >= edge) & (time < edge + period / 2) for edge in edges], axis=0), high, 0.0)

    return {"time": time, "v(ref)": pulses([closedloop.FIRST_EDGE, release, ref], vdd),
            "v(fb)": pulses([fb], 1.6), "dd": np.sin(2 * math.pi * (TARGET + 1e6) * time),
            "v(vp)": 0.9 + vp_step * (time >= later), "v(vint)": 0.85 + vint_step * (time >= later),
            "i(vdd)": np.full_like(time, -15e-3)}, release


def test_a_sign_run_reads_its_first_correction_alone():
    data, release = sign_run(100 * PS, 90e-3, 6e-3)
    found = tencycles.case_figures(data, 1.8, release, tencycles.SIGN_ONLY)
    assert found["errors"] == pytest.approx([100 * PS], abs=2 * PS)
    assert found["sign"] == 1
    assert found["steps"] == pytest.approx([90e-3, 6e-3], rel=1e-3)
    assert found["start"] == pytest.approx(1e6, abs=0.1e6)
    assert "ratio" not in found and "power" not in found
    data, release = sign_run(-100 * PS, -90e-3, 0.4e-3)
    found = tencycles.case_figures(data, 1.8, release, tencycles.SIGN_ONLY)
    assert found["errors"] == pytest.approx([-100 * PS], abs=2 * PS)
    assert found["sign"] == -1
    # a run cut before its first comparison's correction was read fails
    data, release = sign_run(100 * PS, 90e-3, 6e-3)
    short = {name: values[data["time"] < data["time"][-1] - 1e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        tencycles.case_figures(short, 1.8, release, tencycles.SIGN_ONLY)


def test_a_step_that_lands_late_is_read_whole():
    # the pumps' charge lands 0.9 ns after the later edge, as at ss
    data, release = sign_run(-100 * PS, -34e-3, -1.05e-3, lands=0.9e-9)
    found = tencycles.case_figures(data, 1.8, release, tencycles.SIGN_ONLY)
    assert found["steps"] == pytest.approx([-34e-3, -1.05e-3], rel=1e-3)
    assert found["sign"] == 1
