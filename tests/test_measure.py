# ------------------------------------------------------------------------------
# test_measure.py : known answers of the measurement helpers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import measure
from pllbench.measure import MeasureError


def sine(freq, stop, points=20000, phase=0.0, amplitude=1.0):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_crossings_of_a_sine():
    time, value = sine(1e9, 5e-9)
    edges = measure.crossings(time, value, 0.0, "rise")
    assert np.allclose(edges[:4], [1e-9, 2e-9, 3e-9, 4e-9], atol=1e-13)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine(1e9, 5e-9)
    edges = measure.crossings(time, value, 0.0, "fall")
    assert np.allclose(edges[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_frequency_of_a_sine():
    time, value = sine(2.5e9, 10e-9, points=50001)
    assert measure.frequency(time, value, 0.0) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_in_a_window():
    time = np.linspace(0, 20e-9, 40001)
    value = np.where(time < 10e-9, np.sin(2 * math.pi * 1e9 * time), np.sin(2 * math.pi * 2e9 * time))
    assert measure.frequency(time, value, 0.0, start=11e-9) == pytest.approx(2e9, rel=1e-4)
    assert measure.frequency(time, value, 0.0, stop=9.5e-9) == pytest.approx(1e9, rel=1e-4)


def test_too_few_edges_fail():
    time, value = sine(1e8, 10e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0)


def test_garbled_waveforms_fail():
    time, value = sine(1e9, 5e-9)
    value[10] = math.nan
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], value, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(time, value[:-1], 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.0, "both")


def test_cycles_between_counts_half_open():
    edges = np.arange(0, 10) * 1.0
    assert measure.cycles_between(edges, 2.0, 5.0) == 3


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def test_late_feedback_is_positive():
    ref = np.arange(10) * 8e-9
    times, errors = measure.phase_errors(ref, ref + 100e-12, 8e-9)
    assert np.allclose(errors, 100e-12)
    assert times.size == 10


def test_early_feedback_is_negative():
    ref = np.arange(10) * 8e-9
    _, errors = measure.phase_errors(ref, ref - 250e-12, 8e-9)
    assert np.allclose(errors, -250e-12)


def test_edges_far_apart_are_not_paired():
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0], [5e-9], 8e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], 8e-9)


def test_settled_mean_and_spread():
    errors = np.concatenate([np.full(20, 1e-9), np.array([1, 3] * 8) * 1e-12])
    mean, spread = measure.settled(errors, 16)
    assert mean == pytest.approx(2e-12)
    assert spread == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        measure.settled(errors[:10], 16)


def test_correction_sign():
    decaying = 100e-12 * 0.8 ** np.arange(10)
    assert measure.correction_sign(decaying) == 1
    assert measure.correction_sign(-decaying) == 1
    assert measure.correction_sign(100e-12 * 1.2 ** np.arange(10)) == -1
    assert measure.correction_sign(-100e-12 * 1.2 ** np.arange(10)) == -1
    with pytest.raises(MeasureError):
        measure.correction_sign([0.0, 1e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.correction_sign([1e-12, 1e-12])


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def test_tone_amplitude_and_spur():
    time = np.linspace(0, 100e-9, 100001)
    ripple = 0.9 + 2e-3 * np.sin(2 * math.pi * 125e6 * time) + 5e-3 * np.sin(2 * math.pi * 250e6 * time)
    amplitude = measure.tone_amplitude(time, ripple, 125e6, 8e-9, 8)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    # 2 mV at 80 MHz/V gives 160 kHz of deviation: beta/2 = 6.4e-4, -63.9 dBc
    assert measure.spur_dbc([(amplitude, 80e6)], 125e6) == pytest.approx(20 * math.log10(6.4e-4), abs=0.01)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, ripple, 125e6, 90e-9, 8)
    with pytest.raises(MeasureError):
        measure.spur_dbc([(0.0, 80e6)], 125e6)


# ------------------------------------------------------------------------------
# Bank overlap
# ------------------------------------------------------------------------------

def test_overlap_of_adjacent_codes():
    ranges = {0: (4.00, 4.10), 1: (3.95, 4.05), 2: (3.92, 4.00)}
    # codes 0 and 1 share 0.05 of 0.10 (50 %), codes 1 and 2 share 0.05 of 0.08 (62.5 %)
    assert measure.code_overlap(ranges) == pytest.approx(50.0)


def test_overlap_worst_in_either_order():
    low_first = {0: (4.00, 4.10), 1: (3.99, 4.09), 2: (3.90, 4.01)}
    low_last = {0: (4.00, 4.10), 1: (3.91, 4.02), 2: (3.90, 4.00)}
    assert measure.code_overlap(low_first) == pytest.approx(100 * 0.02 / 0.10)
    assert measure.code_overlap(low_last) == pytest.approx(100 * 0.02 / 0.10)


def test_gap_between_codes_is_negative():
    assert measure.code_overlap({5: (4.0, 4.1), 6: (3.8, 3.9)}) == pytest.approx(-100.0)


def test_overlap_needs_consecutive_codes():
    with pytest.raises(MeasureError):
        measure.code_overlap({0: (4.0, 4.1), 2: (3.9, 4.0)})
    with pytest.raises(MeasureError):
        measure.code_overlap({0: (4.0, 4.1)})
    with pytest.raises(MeasureError):
        measure.code_overlap({0: (4.0, 4.0), 1: (3.9, 4.0)})


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def test_stress_margin_picks_worst_in_either_order():
    voltages = {"d": np.array([0.0, 3.6]), "g": np.array([1.8, 0.0]), "s": np.zeros(2), "b": np.zeros(2),
                "x": np.array([0.0, 1.0]), "y": np.array([0.5, 0.0])}
    core = ("core", 5.5, ["d", "g", "s", "b"])
    small = ("small", 1.98, ["x", "y"])
    # core: d-g reaches 3.6 V, margin 1.9 V; small: x-y reaches 1.0 V, margin 0.98 V
    assert measure.stress_margin([core, small], voltages) == (pytest.approx(0.98), "small")
    assert measure.stress_margin([small, core], voltages) == (pytest.approx(0.98), "small")


def test_stress_over_rating_is_negative():
    voltages = {"d": np.array([0.0, 6.0]), "s": np.zeros(2)}
    margin, name = measure.stress_margin([("core", 5.5, ["d", "s"])], voltages)
    assert margin == pytest.approx(-0.5)
    assert name == "core"


def test_stress_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.stress_margin([("m1", 1.98, ["a", "b"])], {"a": np.zeros(2)})
    with pytest.raises(MeasureError):
        measure.stress_margin([("m1", 1.98, ["a", "b"])], {"a": np.zeros(2), "b": np.array([0.0, math.nan])})
    with pytest.raises(MeasureError):
        measure.stress_margin([], {})


# ------------------------------------------------------------------------------
# ngspice log screening
# ------------------------------------------------------------------------------

def test_operating_point_overflow_passes_only_when_solved(tmp_path):
    from pllbench import spice
    overflow = "Error: -1161.23 out of range for cosh\n    in line b.x1.bcg\n"
    solved = "Initial Transient Solution\n" + overflow + "Note: True gmin stepping completed\n"
    assert not spice._FATAL.search(spice._recovered(solved))
    assert spice._FATAL.search(spice._recovered(overflow))
    aborted = solved + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    assert spice._FATAL.search(spice._recovered(aborted))
