# ------------------------------------------------------------------------------
# test_ripple.py : known answers of the ripple lock-in
# ------------------------------------------------------------------------------

import cmath
import math
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import ripple
from pllbench.measure import MeasureError
from pllbench.netlist import NetlistError

TONE   = ripple.TONE
PERIOD = ripple.OUTPUT_PERIOD


def edge_train(amplitude, phase, period=PERIOD, cycles=3, start=51.3e-9, offset=40e-12, drift=0.0):
    """Edges of a clock whose delay is offset + drift t + amplitude cos(w t + phase)."""
    count = int(round(cycles / TONE / period))
    nominal = start + period * np.arange(count)
    omega = 2 * math.pi * TONE
    return nominal + offset + drift * (nominal - start) + amplitude * np.cos(omega * nominal + phase)


def supply(amplitude=15e-3, phase=-math.pi / 2, cycles=3, start=50e-9, points=6000):
    time = np.sort(start + np.random.default_rng(7).uniform(0, cycles / TONE, points))
    return time, 1.8 + amplitude * np.cos(2 * math.pi * TONE * time + phase)


# ------------------------------------------------------------------------------
# Edge trains
# ------------------------------------------------------------------------------

def test_delay_amplitude_and_phase():
    edges = edge_train(0.45e-12, 0.7)
    found = ripple.delay_phasor(edges, PERIOD)
    assert abs(found) == pytest.approx(0.45e-12, rel=0.01)
    assert cmath.phase(found) == pytest.approx(0.7, abs=0.01)


def test_later_edges_give_the_opposite_phase_to_earlier_ones():
    late = ripple.delay_phasor(edge_train(0.3e-12, 0.0), PERIOD)
    early = ripple.delay_phasor(edge_train(-0.3e-12, 0.0), PERIOD)
    assert late.real == pytest.approx(0.3e-12, rel=0.01)
    assert early.real == pytest.approx(-0.3e-12, rel=0.01)


def test_sine_modulation_lags_a_quarter_cycle():
    found = ripple.delay_phasor(edge_train(1e-12, -math.pi / 2), PERIOD)
    assert found.imag == pytest.approx(-1e-12, rel=0.01)
    assert abs(found.real) < 1e-14


def test_offset_and_drift_do_not_leak_into_the_tone():
    found = ripple.delay_phasor(edge_train(0.2e-12, 1.2, offset=150e-12, drift=2e-5), PERIOD)
    assert abs(found) == pytest.approx(0.2e-12, rel=0.01)
    assert cmath.phase(found) == pytest.approx(1.2, abs=0.02)


def test_feedback_rate_edges():
    edges = edge_train(0.25e-12, 2.0, period=ripple.FEEDBACK_PERIOD)
    assert 18 <= edges.size <= 19
    found = ripple.delay_phasor(edges, ripple.FEEDBACK_PERIOD)
    assert abs(found) == pytest.approx(0.25e-12, rel=0.01)
    assert cmath.phase(found) == pytest.approx(2.0, abs=0.01)


# ------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------

def test_transfer_against_the_supply():
    time, value = supply()
    ripple_phasor = ripple.tone_phasor(time, value)
    assert ripple_phasor == pytest.approx(-15e-3j, abs=1e-6)

    # delay peaks a quarter cycle after the supply does, at 30 ps/V
    delay = ripple.delay_phasor(edge_train(0.45e-12, -math.pi), PERIOD)
    gain = ripple.transfer(delay, ripple_phasor)
    assert abs(gain) == pytest.approx(30e-12, rel=0.01)
    assert cmath.phase(gain) == pytest.approx(-math.pi / 2, abs=0.01)
    assert ripple.peak_to_peak(gain) == pytest.approx(0.9e-12, rel=0.01)


def test_peak_to_peak_is_twice_the_amplitude():
    assert ripple.peak_to_peak(27e-12) == pytest.approx(0.81e-12, rel=1e-9)
    assert ripple.peak_to_peak(-27e-12j) == pytest.approx(0.81e-12, rel=1e-9)


def test_no_ripple_fails():
    with pytest.raises(MeasureError):
        ripple.transfer(1e-12, 0j)
    with pytest.raises(MeasureError):
        ripple.transfer(complex(math.nan, 0), 1e-3)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_too_few_edges_fail():
    edges = edge_train(0.3e-12, 0.0, period=ripple.FEEDBACK_PERIOD)[:8]
    with pytest.raises(MeasureError):
        ripple.delay_phasor(edges, ripple.FEEDBACK_PERIOD)


def test_too_short_a_window_fails():
    edges = edge_train(0.3e-12, 0.0, cycles=1.5)
    with pytest.raises(MeasureError):
        ripple.delay_phasor(edges, PERIOD)


def test_missing_or_extra_edge_fails():
    edges = edge_train(0.3e-12, 0.0)
    with pytest.raises(MeasureError):
        ripple.delay_phasor(np.delete(edges, 40), PERIOD)
    with pytest.raises(MeasureError):
        ripple.delay_phasor(np.insert(edges, 40, edges[40] + PERIOD / 2), PERIOD)


def test_garbled_edges_fail():
    edges = edge_train(0.3e-12, 0.0)
    edges[10] = math.nan
    with pytest.raises(MeasureError):
        ripple.delay_phasor(edges, PERIOD)
    with pytest.raises(MeasureError):
        ripple.tone_phasor(np.ones(20), np.zeros(20))


def test_wrong_period_fails():
    with pytest.raises(MeasureError):
        ripple.delay_phasor(edge_train(0.3e-12, 0.0), 2 * PERIOD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CELLS = """
.subckt tspc_div16 vdd_clk vss clk ref arm hold fb run hold_lpf
.ends tspc_div16
"""


def corner_with(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text(cells)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return SimpleNamespace(netlist=path, header=header)


def test_split_decks_place_each_block(tmp_path):
    corner = corner_with(tmp_path, CELLS)
    text, _ = ripple.deck(corner, "divider", (6e-3, 4e-3))
    assert "xdiv divider_supply 0 rst ib_cml ck_p" in text
    assert "vmeter_divider vdd_clk divider_supply" in text
    assert "vmeter_converters vdd_quiet_clk converter_supply" in text
    assert "vdrain_p drain_p vdd sin" in text
    assert "xtspc converter_supply 0 clk_fb ref arm 0 fb run hold_lpf tspc_div16" in text

    text, _ = ripple.deck(corner, "converters", (4e-3, 6e-3))
    assert "xdiv divider_supply 0 rst ib_cml_quiet ck_p" in text
    assert "vmeter_divider vdd_quiet_clk divider_supply" in text
    assert "vmeter_converters vdd_clk converter_supply" in text
    assert "vdrain_p drain_p vdd_quiet sin" in text


def test_unknown_divider_port_fails(tmp_path):
    corner = corner_with(tmp_path, CELLS.replace("hold_lpf", "hold_lpf trim"))
    with pytest.raises(NetlistError):
        ripple.deck(corner, "all")
    with pytest.raises(ValueError):
        ripple.deck(corner_with(tmp_path, CELLS), "everything")
