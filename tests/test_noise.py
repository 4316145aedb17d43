# ------------------------------------------------------------------------------
# test_noise.py : known answers of the noise and sensitivity arithmetic
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pllbench import noise
from pllbench.noise import NoiseError

PERIOD = 250e-12


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    return path


def noise_table(path, first=(1e-20, 2e-21), second=(3e-20, 4e-21), total=None):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xa.mnfet", "onoise.m.xa.mnfet.id",
             "onoise.m.xa.mnfet.1overf", "onoise_r.xbias.xr1.r", "onoise_spectrum"]
    rows = []
    for index, frequency in enumerate((1e4, 1e7)):
        thermal, flicker = first[index], second[index]
        resistor = 5e-21
        whole = thermal + flicker + resistor if total is None else total[index]
        rows.append([frequency, frequency, 1.0, thermal + flicker, thermal, flicker, resistor, whole])
    return write_table(path, names, rows)


def test_generators_add_up_and_totals_are_not_counted_twice(tmp_path):
    frequencies, total, generators = noise.read_noise(noise_table(tmp_path / "n.txt"))
    assert list(frequencies) == [1e4, 1e7]
    assert set(generators) == {"onoise.m.xa.mnfet.id", "onoise.m.xa.mnfet.1overf", "onoise_r.xbias.xr1.r"}
    assert noise.at(frequencies, total, 1e4) == pytest.approx(1e-20 + 3e-20 + 5e-21)
    assert noise.at(frequencies, noise.share(generators, r"[._]1overf$"), 1e7) == pytest.approx(4e-21)
    assert noise.at(frequencies, noise.share(generators, r"[._]xbias\."), 1e4) == pytest.approx(5e-21)


def test_a_total_the_generators_miss_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_noise(noise_table(tmp_path / "n.txt", total=(1e-19, 1e-19)))


def test_a_nan_total_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_noise(noise_table(tmp_path / "n.txt", total=(math.nan, 1e-20)))


def test_a_missing_table_or_column_fails(tmp_path):
    with pytest.raises(Exception):
        noise.read_noise(tmp_path / "absent.txt")
    path = write_table(tmp_path / "n.txt", ["frequency", "inoise_spectrum"], [[1e4, 1.0]])
    with pytest.raises(NoiseError):
        noise.read_noise(path)


def test_a_frequency_not_analysed_fails():
    with pytest.raises(NoiseError):
        noise.at(np.array([1e4, 1e7]), np.array([1.0, 2.0]), 1e6)


def test_klu_in_a_noise_log_fails():
    assert noise.sparse("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(Exception):
        noise.sparse("Using KLU as Direct Linear Solver\n")
    with pytest.raises(Exception):
        noise.sparse("no solver line\n")


def test_noise_decks_keep_the_sparse_solver(tmp_path):
    from types import SimpleNamespace

    from pllbench import spice
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    circuits = Path(__file__).resolve().parents[1] / "circuits"
    cells.write_text("".join(path.read_text() for path in sorted(circuits.glob("*.sp")) if path.name != "pll_top.sp"))
    corner = SimpleNamespace(header=header, netlist=cells, vdd=1.8, temp=27.0, name="tt", seed="")
    assert ".option klu" not in noise.pump_deck(corner)
    assert ".option klu" not in noise.filter_deck(corner)
    assert ".option klu" not in spice.deck(corner, "a noise run", "r1 a 0 1k")
    assert ".option klu" in spice.deck(corner, "a transient", "r1 a 0 1k", solver="klu")
    with pytest.raises(ValueError):
        spice.deck(corner, "unknown", "r1 a 0 1k", solver="gauss")


def test_flicker_fit_recovers_floor_and_corner():
    white, corner = 2e-21, 3e5
    density = lambda frequency: white * (1 + corner / frequency)
    found = noise.flicker_fit(1e4, density(1e4), 1e7, density(1e7))
    assert found == pytest.approx((white, corner), rel=1e-9)
    with pytest.raises(NoiseError):
        noise.flicker_fit(1e7, density(1e7), 1e4, density(1e4))
    with pytest.raises(NoiseError):
        noise.flicker_fit(1e4, math.nan, 1e7, density(1e7))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def synthetic_kicks(steps, drift=0.0, cycles=noise.KICK_CYCLES):
    kicks = noise.kick_times(0.0, PERIOD, kicks=len(steps), cycles=cycles)
    times = np.arange(0.0, kicks[-1] + (cycles + 1) * PERIOD, PERIOD / 2) + PERIOD / 7
    phases = drift * times
    for kick, step in zip(kicks, steps):
        phases = phases + np.where(times > kick, step, 0.0)
    return kicks, times, phases


def test_phase_steps_of_known_kicks():
    steps = np.array([1e-3, -2e-3, 0.5e-3, 3e-3, 0.0, -1e-3])
    kicks, times, phases = synthetic_kicks(steps)
    assert noise.phase_steps(times, phases, kicks, PERIOD) == pytest.approx(steps, abs=1e-12)


def test_phase_steps_remove_a_slow_drift():
    steps = np.array([1e-3, -2e-3, 0.5e-3, 3e-3])
    kicks, times, phases = synthetic_kicks(steps, drift=2e-3 / 10e-9)
    assert noise.phase_steps(times, phases, kicks, PERIOD) == pytest.approx(steps, abs=1e-9)


def test_phase_steps_with_garbled_readings_fail():
    kicks, times, phases = synthetic_kicks(np.array([1e-3, 2e-3]))
    phases[3] = math.nan
    with pytest.raises(NoiseError):
        noise.phase_steps(times, phases, kicks, PERIOD)
    with pytest.raises(NoiseError):
        noise.phase_steps(times[:5], phases[:5], kicks, PERIOD)


def test_phase_track_reads_a_delay_as_a_lag():
    time = np.linspace(0, 20 * PERIOD, 40001)
    delay = 2e-13
    twin = np.sin(2 * math.pi * time / PERIOD)
    kicked = np.sin(2 * math.pi * (time - np.where(time > 10 * PERIOD, delay, 0.0)) / PERIOD)
    times, phases = noise.phase_track(time, twin, kicked, PERIOD)
    assert phases[times < 9 * PERIOD] == pytest.approx(0.0, abs=1e-6)
    assert phases[times > 11 * PERIOD] == pytest.approx(-2 * math.pi * delay / PERIOD, rel=1e-3)


def test_twins_of_separate_runs_must_agree():
    noise.check_twins({"drain": 3.7467e9, "gate": 3.7467e9 * (1 + 0.5 * noise.TWIN_SPREAD), "tail": 3.7467e9})
    for first, second in ((3.7467e9, 3.7467e9 * 1.01), (3.7467e9 * 1.01, 3.7467e9)):
        with pytest.raises(NoiseError):
            noise.check_twins({"drain": first, "gate": second})
    with pytest.raises(NoiseError):
        noise.check_twins({"drain": 3.7467e9, "gate": math.nan})
    with pytest.raises(NoiseError):
        noise.check_twins({})


def test_kick_phases_follow_the_twin_edges():
    edges = np.arange(0, 10) * PERIOD
    kicks = [0.25 * PERIOD, 3.5 * PERIOD, 7.75 * PERIOD]
    assert noise.kick_phases(kicks, edges, PERIOD) == pytest.approx([math.pi / 2, math.pi, 1.5 * math.pi])
    with pytest.raises(NoiseError):
        noise.kick_phases([-PERIOD], edges, PERIOD)


def test_isf_rms_and_dc_of_a_known_function():
    generator = np.random.default_rng(3)
    phases = np.sort(2 * math.pi * (np.arange(24) + generator.uniform(-0.3, 0.3, 24)) / 24)
    mean, swing = 0.2, 0.9
    values = mean + swing * np.cos(phases)
    rms, dc = noise.isf_summary(phases, values)
    assert dc == pytest.approx(mean, abs=0.02)
    assert rms == pytest.approx(math.sqrt(mean ** 2 + swing ** 2 / 2), rel=0.02)
    reordered = generator.permutation(24)
    assert noise.isf_summary(phases[reordered], values[reordered]) == pytest.approx((rms, dc))


def test_isf_with_a_nan_or_a_gap_fails():
    phases = 2 * math.pi * np.arange(24) / 24
    values = np.cos(phases)
    values[5] = math.nan
    with pytest.raises(NoiseError):
        noise.isf_summary(phases, values)
    with pytest.raises(NoiseError):
        noise.isf_summary(phases[:10], np.cos(phases[:10]))


def test_node_capacitance_from_the_kick_steps():
    time = np.linspace(0, 10e-9, 10001)
    kicks = [2e-9, 6e-9]
    twin = np.sin(2 * math.pi * time / PERIOD)
    step = 5e-15 / 400e-15
    kicked = twin + np.where(time >= kicks[0] + 2 * noise.KICK_WIDTH, step, 0.0)
    kicked = kicked + np.where(time >= kicks[1] + 2 * noise.KICK_WIDTH, step, 0.0)
    assert noise.node_capacitance(time, twin, kicked, [kicks[0]], 5e-15) == pytest.approx(400e-15, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.node_capacitance(time, twin, twin, kicks, 5e-15)


def test_alternating_kicks_give_the_same_capacitance_and_cancel():
    charges = noise.kick_charges(5e-15, 4)
    assert list(charges) == pytest.approx([5e-15, -5e-15, 5e-15, -5e-15])
    assert sum(charges) == 0
    time = np.linspace(0, 10e-9, 10001)
    kicks = [1e-9, 3e-9, 5e-9, 7e-9]
    twin = np.zeros_like(time)
    kicked = sum(np.where(time >= kick + 2 * noise.KICK_WIDTH, charge / 250e-15, 0.0)
                 for kick, charge in zip(kicks, charges))
    kicked = kicked + np.where(time > 4e-9, 0.3, 0.0)
    assert noise.node_capacitance(time, twin, kicked, kicks, charges) == pytest.approx(250e-15, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.node_capacitance(time, twin, -kicked, kicks, charges)


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_white_phase_noise_follows_hajimiri():
    phases = 2 * math.pi * np.arange(24) / 24
    sensitivity = np.full(24, 1e12)
    white = np.full(8, 1e-22)
    noise_phases = 2 * math.pi * np.arange(8) / 8
    offset = 1e6
    density = noise.phase_noise_density(offset, phases, sensitivity, noise_phases, white, np.zeros(8))
    expected = 1e24 * 1e-22 / (2 * (2 * math.pi * offset) ** 2)
    assert density == pytest.approx(expected, rel=1e-9)
    assert noise.phase_noise_density(offset, phases, sensitivity, noise_phases, white, np.zeros(8), count=2) == \
        pytest.approx(2 * expected, rel=1e-9)
    assert noise.dbc(expected) == pytest.approx(10 * math.log10(expected))


def test_flicker_takes_only_the_mean_sensitivity():
    phases = 2 * math.pi * np.arange(24) / 24
    mean = 0.3e12
    sensitivity = mean + 1e12 * np.cos(phases)
    noise_phases = 2 * math.pi * np.arange(8) / 8
    flicker = np.full(8, 1e-20)
    density = noise.phase_noise_density(1e5, phases, sensitivity, noise_phases, np.zeros(8), flicker)
    assert density == pytest.approx(mean ** 2 * 1e-20 / (2 * (2 * math.pi * 1e5) ** 2), rel=1e-6)


def test_noise_that_only_flows_where_the_sensitivity_is_zero_gives_none():
    phases = 2 * math.pi * np.arange(24) / 24
    sensitivity = np.where(phases < math.pi, 1e12, 0.0)
    noise_phases = 2 * math.pi * (np.arange(8) + 0.5) / 8
    white = np.where(noise_phases > math.pi, 1e-22, 0.0)
    quiet = noise.phase_noise_density(1e6, phases, sensitivity, noise_phases, white, np.zeros(8))
    loud = noise.phase_noise_density(1e6, phases, sensitivity, noise_phases, white[::-1], np.zeros(8))
    assert quiet < 0.2 * loud


def test_negative_or_nan_noise_fails():
    phases = 2 * math.pi * np.arange(24) / 24
    noise_phases = 2 * math.pi * np.arange(8) / 8
    white = np.full(8, 1e-22)
    white[2] = -1e-22
    with pytest.raises(NoiseError):
        noise.phase_noise_density(1e6, phases, np.ones(24), noise_phases, white, np.zeros(8))
    white[2] = math.nan
    with pytest.raises(NoiseError):
        noise.phase_noise_density(1e6, phases, np.ones(24), noise_phases, white, np.zeros(8))
    with pytest.raises(NoiseError):
        noise.dbc(math.nan)
    with pytest.raises(NoiseError):
        noise.dbc(0.0)


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------

def test_edge_jitter_of_a_known_edge():
    density, capacitance, slope, swing = 4e-22, 10e-15, 1e10, 1.8
    expected = math.sqrt(density * (swing / slope) / 2) / (capacitance * slope)
    assert expected == pytest.approx(1.897e-12, rel=1e-3)
    assert noise.edge_jitter(density, capacitance, slope, swing) == pytest.approx(expected)
    assert noise.edge_jitter(density, capacitance, 2 * slope, swing) == pytest.approx(expected / 2 ** 1.5)
    assert noise.edge_jitter(4 * density, capacitance, slope, swing) == pytest.approx(2 * expected)


def test_a_resistive_net_forgets_its_noise_sooner():
    density, capacitance, slope, swing = 4e-22, 10e-15, 1e10, 1.8
    conductance = 1e-3
    expected = math.sqrt(density * capacitance / (4 * conductance)) / (capacitance * slope)
    assert noise.edge_jitter(density, capacitance, slope, swing, conductance) == pytest.approx(expected)
    slow = noise.edge_jitter(density, capacitance, slope, swing, 1e-6)
    assert slow == pytest.approx(noise.edge_jitter(density, capacitance, slope, swing))


def test_edge_jitter_with_a_bad_input_fails():
    with pytest.raises(NoiseError):
        noise.edge_jitter(math.nan, 10e-15, 1e10, 1.8)
    with pytest.raises(NoiseError):
        noise.edge_jitter(4e-22, 0.0, 1e10, 1.8)
    with pytest.raises(NoiseError):
        noise.edge_jitter(-4e-22, 10e-15, 1e10, 1.8)
    with pytest.raises(NoiseError):
        noise.edge_jitter(4e-22, 10e-15, 1e10, 1.8, math.nan)


def test_edge_moment_finds_the_first_crossing_and_its_slope():
    time = np.linspace(0, 1e-9, 100001)
    value = np.clip((time - 0.3e-9) * 1.8 / 100e-12, 0, 1.8)
    moment, slope, swing = noise.edge_moment(time, value, 0.0, 1e-9)
    assert moment == pytest.approx(0.35e-9, abs=1e-14)
    assert slope == pytest.approx(1.8e10, rel=1e-3)
    assert swing == pytest.approx(1.8)
    with pytest.raises(NoiseError):
        noise.edge_moment(time, np.zeros_like(time), 0.0, 1e-9)


def test_only_tolerated_generators_may_be_negative(tmp_path):
    path = noise_table(tmp_path / "n.txt", first=(-1e-21, 2e-21), total=(-1e-21 + 3e-20 + 5e-21, 2e-21 + 4e-21 + 5e-21))
    with pytest.raises(NoiseError):
        noise.read_noise(path)
    frequencies, total, generators = noise.read_noise(path, tolerated=r"[._]xa\.")
    assert "onoise.m.xa.mnfet.id" not in generators
    assert noise.at(frequencies, total, 1e4) == pytest.approx(3e-20 + 5e-21)


def test_an_edge_under_the_swing_floor_fails():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.05 * np.sin(2 * math.pi * time / 0.2e-9)
    with pytest.raises(NoiseError):
        noise.edge_moment(time, value, 0.0, 1e-9, floor=0.8)


def test_phase_track_at_a_run_that_ends_between_twin_and_copy():
    time = np.linspace(0, 20 * PERIOD + 0.3e-12, 40001)
    delay = 1e-12
    twin = np.sin(2 * math.pi * time / PERIOD)
    kicked = np.sin(2 * math.pi * (time - np.where(time > 10 * PERIOD, delay, 0.0)) / PERIOD)
    times, phases = noise.phase_track(time, twin, kicked, PERIOD)
    assert times[-1] < 20 * PERIOD - PERIOD / 2
    assert phases[times > 11 * PERIOD] == pytest.approx(-2 * math.pi * delay / PERIOD, rel=1e-3)

    # a crossing missing inside the run still fails
    gap = (time > 14.95 * PERIOD) & (time < 16.05 * PERIOD)
    with pytest.raises(NoiseError):
        noise.phase_track(time, twin, np.where(gap, -1.0, kicked), PERIOD)
