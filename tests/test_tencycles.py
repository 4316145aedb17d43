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


def found_of(late, early, natural=250 * PS):
    return {"natural": natural, "vint": 0.7756, "probes": [(0.85, 6.7e6), (0.7756, 0.2e6)],
            "late": late, "early": early}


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
    found = figures(tencycles.report(found_of(case(1, 0.0, 32), case(1, 0.0, 30))))
    assert found["divide_ratio"] == 30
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
        assert tencycles.worst_start({"late": case(1, late), "early": case(1, early)}) == -6.0e6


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
