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


def test_reference_edge_without_feedback_partner_fails():
    ref = np.arange(6) * 8e-9
    fb = np.delete(ref + 50e-12, 3)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb, 8e-9)
    # the edge is missing at the end as well
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb[:4], 8e-9)


def test_extra_feedback_edge_is_not_an_error():
    ref = np.arange(4) * 8e-9 + 8e-9
    fb = np.concatenate([[2e-9], ref - 30e-12])
    times, errors = measure.phase_errors(ref, fb, 8e-9)
    assert np.allclose(errors, -30e-12)
    assert np.allclose(times, ref)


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
# Amplitude
# ------------------------------------------------------------------------------

def test_cycle_amplitudes_of_a_sine():
    time, value = sine(1e9, 5e-9, amplitude=1.5)
    middles, amplitudes = measure.cycle_amplitudes(time, value)
    assert np.allclose(amplitudes, 1.5, rtol=1e-4)
    assert np.allclose(middles, [1.5e-9, 2.5e-9, 3.5e-9], atol=1e-13)


def test_steady_amplitude_passes_a_steady_sine():
    time, value = sine(4e9, 5e-9, points=50001, amplitude=2.0)
    assert measure.steady_amplitude(time, value, 3e-9, 5e-9, 1.0, 0.02) == pytest.approx(2.0, rel=1e-3)


def test_ring_down_with_clean_crossings_fails():
    time = np.linspace(0, 5e-9, 50001)
    value = 2.0 * np.exp(-time / 0.8e-9) * np.sin(2 * math.pi * 4e9 * time)
    # the crossings still give the frequency exactly
    assert measure.frequency(time, value, 0.0, start=3e-9) == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(MeasureError, match="floor"):
        measure.steady_amplitude(time, value, 3e-9, 5e-9, 0.01, 0.02)
    with pytest.raises(MeasureError, match="moved"):
        measure.steady_amplitude(time, value, 3e-9, 5e-9, 0.001, 0.02)


def test_small_or_growing_swing_fails():
    time, value = sine(4e9, 5e-9, points=50001, amplitude=0.5)
    with pytest.raises(MeasureError, match="floor"):
        measure.steady_amplitude(time, value, 3e-9, 5e-9, 1.0, 0.02)
    growing = (1 + 0.1 * time / 1e-9) * np.sin(2 * math.pi * 4e9 * time)
    # about 7 % between the half-window means
    with pytest.raises(MeasureError, match="moved"):
        measure.steady_amplitude(time, growing, 3e-9, 5e-9, 1.0, 0.02)
    assert measure.steady_amplitude(time, growing, 3e-9, 5e-9, 1.0, 0.10) == pytest.approx(1.4, rel=1e-2)


def test_settling_time_of_a_rising_envelope():
    times = np.arange(10) * 1.0
    amplitudes = np.array([0.0, 0.1, 0.5, 0.85, 0.95, 1.05, 0.97, 1.0, 1.0, 1.0])
    # 0.85 is the last outside 10 %, so the swing is settled from the next cycle
    assert measure.settling_time(times, amplitudes, 1.0, 0.10) == 4.0
    # falling into the band from above, with a last excursion in the middle
    assert measure.settling_time(times, [2.0, 1.5, 1.2, 1.0, 1.02, 0.8, 1.0, 1.0, 1.0, 1.0], 1.0, 0.10) == 6.0
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.linspace(0, 1, 10) * 0.5, 1.0, 0.10)
    with pytest.raises(MeasureError):
        measure.settling_time(times, amplitudes, 0.0, 0.10)


# ------------------------------------------------------------------------------
# Averages and charge
# ------------------------------------------------------------------------------

def test_cycle_mean_over_whole_cycles():
    time = np.linspace(0, 10e-9, 10001)
    value = 3e-3 + 2e-3 * np.sin(2 * math.pi * 1e9 * time)
    assert measure.cycle_mean(time, value, [1e-9, 4e-9]) == pytest.approx(3e-3, rel=1e-6)
    # half a cycle of a sine does not average out, as a check that the window is used
    assert measure.cycle_mean(time, value, [1e-9, 1.5e-9]) == pytest.approx(3e-3 + 4e-3 / math.pi, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.cycle_mean(time, value, [1e-9])
    with pytest.raises(MeasureError):
        measure.cycle_mean(time, value, [9e-9, 11e-9])


def test_charge_of_a_step_with_ripple():
    time = np.linspace(0, 6e-9, 60001)
    # 10 fC arrives as a 100 ps pulse at 3 ns, on top of a ripple at 8 GHz
    pulse = np.where((time >= 3e-9) & (time < 3.1e-9), 1e-4, 0.0)
    ripple = 5e-4 * np.sin(2 * math.pi * 8e9 * time)
    period = 1 / 4e9
    found = measure.delivered_charge(time, pulse + ripple, 2.5e-9, 5e-9, period)
    assert found == pytest.approx(10e-15, rel=1e-3)
    assert measure.delivered_charge(time, -(pulse + ripple), 2.5e-9, 5e-9, period) == pytest.approx(-10e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.delivered_charge(time, pulse, 5e-9, 2.5e-9, period)


def test_gain_of_two_points():
    assert measure.gain(1.77, 1.83, 3.999e9, 4.002e9) == pytest.approx(50e6)
    assert measure.gain(1.83, 1.77, 4.002e9, 3.999e9) == pytest.approx(50e6)
    assert measure.gain(1.77, 1.83, 4.002e9, 3.999e9) == pytest.approx(-50e6)
    with pytest.raises(MeasureError):
        measure.gain(1.8, 1.8, 4e9, 4.1e9)


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def test_stress_margin_picks_worst_in_either_order():
    voltages = {"d": np.array([0.0, 3.6]), "g": np.array([1.8, 0.0]), "s": np.zeros(2),
                "x": np.array([0.0, 1.0]), "y": np.array([0.5, 0.0])}
    core = ("core", [("d", "s", 11.0), ("g", "s", 5.5), ("g", "d", 5.5)])
    small = ("small", [("x", "y", 1.95)])
    # core: g-d reaches 3.6 V, margin 1.9 V; small: x-y reaches 1.0 V, margin 0.95 V
    assert measure.stress_margin([core, small], voltages) == (pytest.approx(0.95), "small x-y")
    assert measure.stress_margin([small, core], voltages) == (pytest.approx(0.95), "small x-y")


def test_stress_pair_limits_are_kept_apart():
    voltages = {"d": np.array([0.0, 6.0]), "g": np.array([0.0, 5.0]), "s": np.zeros(2)}
    # d-s is 6 V against 11 V, g-s 5 V against 5.5 V, g-d 1 V against 5.5 V
    device = ("hv", [("d", "s", 11.0), ("g", "s", 5.5), ("g", "d", 5.5)])
    assert measure.stress_margin([device], voltages) == (pytest.approx(0.5), "hv g-s")


def test_stress_over_rating_is_negative():
    voltages = {"d": np.array([0.0, 6.0]), "s": np.zeros(2)}
    margin, name = measure.stress_margin([("core", [("d", "s", 5.5)])], voltages)
    assert margin == pytest.approx(-0.5)
    assert name == "core d-s"


def test_stress_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.stress_margin([("m1", [("a", "b", 1.95)])], {"a": np.zeros(2)})
    with pytest.raises(MeasureError):
        measure.stress_margin([("m1", [("a", "b", 1.95)])], {"a": np.zeros(2), "b": np.array([0.0, math.nan])})
    with pytest.raises(MeasureError):
        measure.stress_margin([("m1", [])], {})
    with pytest.raises(MeasureError):
        measure.stress_margin([], {})


# ------------------------------------------------------------------------------
# ngspice log screening
# ------------------------------------------------------------------------------

SOLVED = "Initial Transient Solution\nNo. of Data Rows : 1104\nNote: Dynamic gmin stepping completed\n"


def test_clean_log_passes():
    from pllbench import spice
    assert spice.failures(SOLVED) == []


def test_cosh_overflow_fails_at_any_stage():
    from pllbench import spice
    overflow = "Error: -1161.23 out of range for cosh\n    in line b.x1.bcg\n"
    assert spice.failures(overflow + SOLVED)
    assert spice.failures(SOLVED + overflow)
    assert spice.failures(SOLVED.replace("Initial", overflow + "Initial"))


def test_fatal_lines_and_exit_code_fail():
    from pllbench import spice
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "tran simulation(s) aborted",
                 "Error: incomplete or empty netlist", "Warning: Transient op failed",
                 "could not find a valid modelname", "    Simulation interrupted due to error!"):
        assert spice.failures(SOLVED + line + "\n"), line
    assert spice.failures(SOLVED, returncode=1) == ["exit code 1"]


def test_log_echo_is_short_and_carries_no_figure(capsys):
    from pllbench import spice
    table = "".join(f"node{index}    {index * 0.1:.4f}\n" for index in range(200))
    notes = "".join(f"Note: step {index}\n" for index in range(30))
    spice.echo("osc_00_0", SOLVED + table + "tdelay = 1.2e-9\n" + notes, 9.4)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# ngspice osc_00_0: ok in 9 s"
    assert len(lines) == spice.ECHO_LINES + 2
    assert all(line.startswith("#") for line in lines)
    assert not any("node17" in line for line in lines)
    assert any("tdelay = 1.2e-9" in line for line in lines)


def test_failed_run_echoes_its_fatal_lines_first(capsys):
    from pllbench import spice
    notes = "".join(f"Note: step {index}\n" for index in range(30))
    log = SOLVED + notes + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    spice.echo("osc_63_1", log, 12.0, spice.failures(log))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# ngspice osc_63_1: FAILED in 12 s"
    assert "Timestep too small" in lines[1]
