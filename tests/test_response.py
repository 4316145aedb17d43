# ------------------------------------------------------------------------------
# test_response.py : tuning response from twin pairs and long steps
# ------------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import response, spice
from pllbench.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 4.0e9
SWING = 1.5
SAMPLE = 5e-12
# the oscillator's own drift after start-up, common to both twins
CREEP = 0.7e6 / 1e-9


def twin(sign, settled, fast, tau, step=response.STEP, stop=response.STOP, step_time=response.STEP_TIME):
    """(time, dd) of a twin started sign * step off the point, with the response of a doublet."""
    time = np.arange(0.0, stop + SAMPLE / 2, SAMPLE)
    before = F0 * time + CREEP * time ** 2 / 2 + sign * step * settled * time
    after = time - step_time
    at_step = F0 * step_time + CREEP * step_time ** 2 / 2 + sign * step * settled * step_time
    later = (at_step + F0 * after + CREEP * (time ** 2 - step_time ** 2) / 2
             + sign * step * (settled - fast) * tau * -np.expm1(-np.maximum(after, 0) / tau))
    cycles = np.where(time < step_time, before, later)
    return time, SWING * np.sin(2 * math.pi * cycles)


def stepped(step, settled, fast, tau, stop, step_time=response.STEP_TIME):
    """(time, dd) of a run stepped by step at step_time from a settled start, and its twin."""
    time = np.arange(0.0, stop + SAMPLE / 2, SAMPLE)
    after = np.maximum(time - step_time, 0)
    base = F0 * time + CREEP * time ** 2 / 2
    moved = base + step * (settled * after - (settled - fast) * tau * -np.expm1(-after / tau))
    return (time, SWING * np.sin(2 * math.pi * moved)), (time, SWING * np.sin(2 * math.pi * base))


# ------------------------------------------------------------------------------
# Twin pairs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settled, fast, tau", [(112e6, 63e6, 150e-9), (126e6, 59e6, 128e-9), (100e6, 85e6, 3e-9)])
def test_a_known_doublet_is_read_from_its_twin_pair(settled, fast, tau):
    found = response.pair_response(twin(1, settled, fast, tau), twin(-1, settled, fast, tau))
    assert found.settled_hz_per_v == pytest.approx(settled, rel=2e-3)
    assert found.fast_hz_per_v == pytest.approx(fast, rel=5e-3)
    assert found.tau_s == pytest.approx(tau, rel=0.01)
    assert found.share == pytest.approx(fast / settled, rel=5e-3)


def test_a_pair_with_no_doublet_reads_the_whole_gain_at_once():
    found = response.pair_response(twin(1, 110e6, 110e6, 150e-9), twin(-1, 110e6, 110e6, 150e-9))
    assert found.share == pytest.approx(1.0, abs=5e-3)


def test_swapped_twins_fail():
    up, down = twin(1, 112e6, 63e6, 150e-9), twin(-1, 112e6, 63e6, 150e-9)
    with pytest.raises(MeasureError):
        response.pair_response(down, up)


def test_a_twin_with_a_garbled_sample_fails():
    up, down = twin(1, 112e6, 63e6, 150e-9), twin(-1, 112e6, 63e6, 150e-9)
    dd = up[1].copy()
    dd[2000] = math.nan
    with pytest.raises(MeasureError):
        response.pair_response((up[0], dd), down)


def test_a_twin_that_stops_early_fails():
    up, down = twin(1, 112e6, 63e6, 150e-9), twin(-1, 112e6, 63e6, 150e-9)
    short = up[0] < response.STEP_TIME + 2.5e-9
    with pytest.raises(MeasureError):
        response.pair_response((up[0][short], up[1][short]), (down[0][short], down[1][short]))


def test_a_stopped_oscillator_fails():
    up, down = twin(1, 112e6, 63e6, 150e-9), twin(-1, 112e6, 63e6, 150e-9)
    with pytest.raises(MeasureError):
        response.pair_response((up[0], 0.5 * up[1]), down)


def test_tables_are_read_by_name(tmp_path):
    for sign in (1, -1):
        time, dd = twin(sign, 112e6, 63e6, 150e-9)
        np.savetxt(tmp_path / f"{response.twin_name('vp', sign)}.txt", np.column_stack([time, dd]),
                   header="time dd", comments="")
    up, down = response.read_pair(tmp_path, "vp")
    assert response.pair_response(up, down).fast_hz_per_v == pytest.approx(63e6, rel=5e-3)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        response.read_pair(tmp_path, "vint")
    for sign in (1, -1):
        (tmp_path / f"{response.twin_name('vint', sign)}.txt").write_text((CASES / "twin_garbled.txt").read_text())
    with pytest.raises((spice.SimulationError, ValueError)):
        response.read_pair(tmp_path, "vint")


# ------------------------------------------------------------------------------
# Tail fit
# ------------------------------------------------------------------------------

def test_tail_fit_of_exact_slice_means():
    starts = np.arange(1, 8) * 1e-9
    stops = starts + 0.9e-9
    ratios = response.slice_mean(0.44, 150e-9, starts, stops)
    deficit, tau = response.fit_tail(starts, stops, ratios)
    assert deficit == pytest.approx(0.44, rel=1e-6)
    assert tau == pytest.approx(150e-9, rel=1e-5)


@pytest.mark.parametrize("ratios", [[0.4, math.nan, 0.39], [0.4, 0.39], [0.4, 0.39, "x"]])
def test_tail_fit_rejects_garbled_slices(ratios):
    starts = np.arange(1, len(ratios) + 1) * 1e-9
    with pytest.raises((MeasureError, ValueError)):
        response.fit_tail(starts, starts + 0.9e-9, ratios)


def test_response_figures_and_checks():
    each = response.Response(fast_hz_per_v=63e6, settled_hz_per_v=112e6, tau_s=150e-9)
    s = 2j * math.pi * 4e6
    assert each.share_at(4e6) == pytest.approx(abs((1 + s * 63 / 112 * 150e-9) / (1 + s * 150e-9)))
    assert each.share_at(1.0) == pytest.approx(1.0, abs=1e-6)
    for bad in (dict(fast_hz_per_v=-63e6), dict(settled_hz_per_v=0.0), dict(tau_s=math.nan), dict(tau_s="x")):
        with pytest.raises(MeasureError):
            response.Response(**dict(dict(fast_hz_per_v=63e6, settled_hz_per_v=112e6, tau_s=150e-9), **bad))
    lines = response.response_lines({"vp": each, "vint": each, "cpu_s": 66.8})
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["kp_fast_mhz_per_v", "kp_settled_mhz_per_v", "kp_tau_ns", "kp_share_fast", "kp_share_4mhz",
                     "ki_fast_mhz_per_v", "ki_settled_mhz_per_v", "ki_tau_ns", "ki_share_fast", "ki_share_4mhz",
                     "response_cpu_s"]
    assert lines[0] == "kp_fast_mhz_per_v = 63.00"


def test_twin_decks_start_off_the_point_and_step_back(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n\n"
                     ".ends vco\n.subckt tank d_p d_n g_p g_n ct_d ct_g\n.ends tank\n")
    corner = SimpleNamespace(netlist=cells, header=tmp_path / "header.spice", temp=27.0, seed="", vdd=1.8, name="tt")
    name, text = response.twin_deck(corner, 12, 0.80, 0.90, "vp", -1)
    assert name == "vp_down"
    assert "vvp vp 0 pwl(0 0.88 6.000000e-09 0.88 6.020000e-09 0.900000)" in text
    assert "vvint vint 0 0.8\n" in text
    name, text = response.twin_deck(corner, 12, 0.80, 0.90, "vint", 1)
    assert "vvint vint 0 pwl(0 0.8200000000000001 6.000000e-09 0.8200000000000001 6.020000e-09 0.800000)" in text


# ------------------------------------------------------------------------------
# Long steps
# ------------------------------------------------------------------------------

def test_a_long_step_gives_fast_settled_and_tau():
    run, base = stepped(0.02, 112e6, 63e6, 150e-9, stop=response.STEP_TIME + 900e-9)
    starts, stops, gains = response.step_gain(run, base, 0.02)
    fast, settled, tau = response.step_figures(starts, stops, gains)
    # the first slice runs from 1 ns to 3 ns, and the tail ends 6 time constants on
    assert fast == pytest.approx(112e6 - 49e6 * math.exp(-2 / 150), rel=2e-3)
    assert settled == pytest.approx(112e6 - 49e6 * math.exp(-880 / 150), rel=2e-3)
    assert tau == pytest.approx(150e-9, rel=0.02)
    assert response.gain_at(starts, stops, gains, 205e-9) == pytest.approx(112e6 - 49e6 * math.exp(-204 / 150),
                                                                           rel=2e-3)
    with pytest.raises(MeasureError):
        response.gain_at(starts, stops, gains, 1.2e-6)
    # the twin taken for the stepped run reads the step backwards
    _, _, backwards = response.step_gain(base, run, 0.02)
    with pytest.raises(MeasureError):
        response.step_figures(starts, stops, backwards)


def test_a_falling_step_reads_its_time_constant_too():
    run, base = stepped(0.02, 60e6, 90e6, 40e-9, stop=response.STEP_TIME + 300e-9)
    fast, settled, tau = response.step_figures(*response.step_gain(run, base, 0.02))
    assert fast > settled
    assert tau == pytest.approx(40e-9, rel=0.05)


@pytest.mark.parametrize("gains", [[60e6, 70e6, math.nan, 80e6, 80e6], [60e6, 70e6, 80e6]])
def test_a_garbled_or_short_step_fails(gains):
    starts = np.arange(len(gains)) * 2e-9 + 1e-9
    with pytest.raises(MeasureError):
        response.step_figures(starts, starts + 2e-9, gains)


@pytest.mark.parametrize("width", [0.1e-9, 0.25e-9, 0.7e-9])
def test_slices_of_any_width_end_inside_the_last_cycle(width):
    up, down = twin(1, 112e6, 63e6, 150e-9), twin(-1, 112e6, 63e6, 150e-9)
    starts, stops, differences = response.slice_differences(up, down, width=width)
    assert stops[-1] + response.STEP_TIME <= up[0][-1]
    deficit, tau = response.fit_tail(starts, stops, differences / (2 * response.STEP * 112e6))
    assert deficit == pytest.approx(49 / 112, rel=2e-3) and tau == pytest.approx(150e-9, rel=0.01)
