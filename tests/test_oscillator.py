# ------------------------------------------------------------------------------
# test_oscillator.py : decks and block figures of the oscillator runs
# ------------------------------------------------------------------------------

import cmath
import math
from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import netlist, oscillator, spice
from pllbench.measure import MeasureError

VCO_PORTS = "vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n"
OLD_CELLS = f""".subckt vco {VCO_PORTS}
.ends vco
.subckt tank d_p d_n g_p g_n ct_d ct_g
.ends tank
"""
NEW_CELLS = f""".subckt vco {VCO_PORTS} ct_g
.ends vco
.subckt tank d_p d_n g_p g_n ct_d ct_g vss
.ends tank
"""
SHIELDED_CELLS = f""".subckt vco {VCO_PORTS} ct_g ct_d
.ends vco
.subckt tank d_p d_n g_p g_n ct_d ct_g vss
.ends tank
"""


def corner_with(tmp_path, cells, temp=27.0, seed=""):
    path = tmp_path / "cells.spice"
    path.write_text(cells)
    return SimpleNamespace(netlist=path, temp=temp, seed=seed, vdd=1.8, name="tt")


# ------------------------------------------------------------------------------
# Port orders
# ------------------------------------------------------------------------------

def test_old_port_order_ties_both_centre_taps_to_vdd(tmp_path):
    vco, tank = oscillator.connections(corner_with(tmp_path, OLD_CELLS))
    assert " ".join(vco) == "vdd 0 vco_en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n"
    assert " ".join(tank) == "d_p d_n g_p g_n vdd vdd"


def test_new_port_order_feeds_the_secondary_tap_from_the_oscillator(tmp_path):
    vco, tank = oscillator.connections(corner_with(tmp_path, NEW_CELLS))
    assert " ".join(vco[-5:]) == "d_p d_n g_p g_n ct_g"
    assert " ".join(tank) == "d_p d_n g_p g_n vdd ct_g 0"
    lines = oscillator.stage_lines(corner_with(tmp_path, NEW_CELLS), loaded=False)
    assert "xtank d_p d_n g_p g_n vdd ct_g 0 tank" in lines


def test_shielded_drain_tap_comes_from_the_oscillator(tmp_path):
    vco, tank = oscillator.connections(corner_with(tmp_path, SHIELDED_CELLS))
    assert " ".join(vco[-6:]) == "d_p d_n g_p g_n ct_g ct_d"
    assert " ".join(tank) == "d_p d_n g_p g_n ct_d ct_g 0"


def test_unknown_port_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        oscillator.connections(corner_with(tmp_path, NEW_CELLS.replace("ct_g vss", "ct_g vsub")))


def test_rail_sense_sits_between_rail_and_converters(tmp_path):
    lines = oscillator.stage_lines(corner_with(tmp_path, NEW_CELLS), sense_rail=True)
    assert "vsense vdd_clk vdd_buf 0" in lines
    converters = [line for line in lines if line.endswith("cml2cmos")]
    assert len(converters) == 6
    assert all(line.split()[1] == "vdd_buf" for line in converters)


# ------------------------------------------------------------------------------
# Sweep windows
# ------------------------------------------------------------------------------

def ramp_run(path, start, slope, amplitude=1.6, stop=6e-9):
    """A steady swing whose frequency rises by slope (Hz/s) from start, written as a run table."""
    time = np.linspace(0, stop, 120001)
    phase = 2 * math.pi * (start * time + slope * time ** 2 / 2)
    write_table(path, {"time": time, "dd": amplitude * np.sin(phase)})


def test_short_settle_reads_its_own_window(tmp_path):
    ramp_run(tmp_path / "osc_07_0.txt", 4.00e9, 10e6 / 1e-9)
    ramp_run(tmp_path / "osc_07_1.txt", 4.20e9, -10e6 / 1e-9)
    tables = {7: ["osc_07_0.txt", "osc_07_1.txt"]}
    short = oscillator.read_sweep(tmp_path, tables, oscillator.SHORT_SETTLE)[7]
    full = oscillator.read_sweep(tmp_path, tables, oscillator.SETTLE)[7]
    middle = oscillator.SHORT_SETTLE + oscillator.WINDOW / 2
    assert short == pytest.approx([4.00e9 + 10e6 * middle / 1e-9, 4.20e9 - 10e6 * middle / 1e-9], abs=2e6)
    assert full[0] - short[0] == pytest.approx(10e6 * (oscillator.SETTLE - oscillator.SHORT_SETTLE) / 1e-9, abs=2e6)
    assert full[1] - short[1] == pytest.approx(-10e6 * (oscillator.SETTLE - oscillator.SHORT_SETTLE) / 1e-9, abs=2e6)


def test_short_settle_on_a_growing_swing_fails(tmp_path):
    time = np.linspace(0, 6e-9, 120001)
    dd = (0.8 + 0.5 * time / 1e-9) * np.sin(2 * math.pi * 4e9 * time)
    write_table(tmp_path / "osc_00_0.txt", {"time": time, "dd": dd})
    with pytest.raises(MeasureError):
        oscillator.read_sweep(tmp_path, {0: ["osc_00_0.txt"]}, oscillator.SHORT_SETTLE)


def test_short_settle_on_a_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        oscillator.read_sweep(tmp_path, {0: ["osc_00_0.txt"]}, oscillator.SHORT_SETTLE)


def test_probed_codes_run_from_rest_for_the_whole_settle(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS)
    corner.header = tmp_path / "header.spice"
    jobs, tables = oscillator.sweep_jobs(corner, [0, 1, 63], [(0.5, 0.7)], probed=(0, 63), nodes=["d_p"],
                                         settle=oscillator.SHORT_SETTLE)
    stops = {name: float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
             for name, text in jobs}
    assert stops["osc_00_0"] == pytest.approx(oscillator.SETTLE + oscillator.WINDOW)
    assert stops["osc_63_0"] == pytest.approx(oscillator.SETTLE + oscillator.WINDOW)
    assert stops["osc_01_0"] == pytest.approx(oscillator.SHORT_SETTLE + oscillator.WINDOW)
    assert all("ikick" in text for _, text in jobs)
    assert tables == {0: ["osc_00_0.txt"], 1: ["osc_01_0.txt"], 63: ["osc_63_0.txt"]}


def test_sized_runs_stop_early_and_scale_their_kicks(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS)
    corner.header = tmp_path / "header.spice"
    scales = {0: 1.5, 1: 3.0, 63: 9.0}
    jobs, tables = oscillator.sweep_jobs(corner, [0, 1, 63], [(0.5, 0.7), (1.2, 1.1)], probed=(0,),
                                         nodes=["d_p"], settle=oscillator.SIZED_SETTLE,
                                         window=oscillator.SIZED_WINDOW,
                                         kicks=lambda code, index: scales[code] * (index + 1))
    texts = dict(jobs)
    stops = {name: float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
             for name, text in jobs}
    kicks = {name: next(line for line in text.splitlines() if line.startswith("ikick")) for name, text in jobs}
    assert stops["osc_00_1"] == pytest.approx(oscillator.SETTLE + oscillator.WINDOW)
    assert kicks["osc_00_1"] == oscillator.KICK
    assert stops["osc_01_0"] == pytest.approx(oscillator.SIZED_SETTLE + oscillator.SIZED_WINDOW)
    assert "pulse(0 6.0000m 0 20p 20p 200p 1)" in kicks["osc_01_0"]
    assert "pulse(0 12.0000m 0 20p 20p 200p 1)" in kicks["osc_01_1"]
    assert "pulse(0 36.0000m 0 20p 20p 200p 1)" in kicks["osc_63_1"]
    assert "wrdata osc_01_0.txt dd\n" in texts["osc_01_0"]
    assert "wrdata osc_00_0.txt dd v(d_p)\n" in texts["osc_00_0"]
    assert tables[1] == ["osc_01_0.txt", "osc_01_1.txt"]


def test_sized_window_reads_its_own_middle(tmp_path):
    ramp_run(tmp_path / "osc_07_0.txt", 4.00e9, 10e6 / 1e-9, stop=4e-9)
    ramp_run(tmp_path / "osc_07_1.txt", 4.20e9, -10e6 / 1e-9, stop=4e-9)
    tables = {7: ["osc_07_0.txt", "osc_07_1.txt"]}
    found = oscillator.read_sweep(tmp_path, tables, oscillator.SIZED_SETTLE, oscillator.SIZED_WINDOW)[7]
    middle = oscillator.SIZED_SETTLE + oscillator.SIZED_WINDOW / 2
    assert found == pytest.approx([4.00e9 + 10e6 * middle / 1e-9, 4.20e9 - 10e6 * middle / 1e-9], abs=2e6)


def test_sized_window_on_a_run_too_short_fails(tmp_path):
    ramp_run(tmp_path / "osc_07_0.txt", 4.00e9, 0.0, stop=oscillator.SIZED_SETTLE + oscillator.SIZED_WINDOW / 2)
    with pytest.raises(MeasureError):
        oscillator.read_sweep(tmp_path, {7: ["osc_07_0.txt"]}, oscillator.SIZED_SETTLE, oscillator.SIZED_WINDOW)


# ------------------------------------------------------------------------------
# Referred reads and creep
# ------------------------------------------------------------------------------

def ramp(start, slope, stop=6e-9, amplitude=1.6):
    time = np.linspace(0, stop, int(stop / 25e-15) + 1)
    return time, amplitude * np.sin(2 * math.pi * (start * time + slope * time ** 2 / 2))


def test_referred_read_moves_to_the_read_time():
    start, stop = oscillator.SIZED_SETTLE, oscillator.SIZED_SETTLE + oscillator.SIZED_WINDOW
    time, dd = ramp(4.00e9, 10e6 / 1e-9, stop=stop)
    at_read_time = 4.00e9 + 10e6 * oscillator.READ_TIME / 1e-9
    assert oscillator.referred(time, dd, start, stop, 10e6 / 1e-9) == pytest.approx(at_read_time, abs=0.05e6)
    unmoved = oscillator.referred(time, dd, start, stop, 0.0)
    assert at_read_time - unmoved == pytest.approx(10e6 * (oscillator.READ_TIME - (start + stop) / 2) / 1e-9, abs=2e6)
    backwards = oscillator.referred(time, dd, start, stop, -10e6 / 1e-9)
    assert unmoved - backwards == pytest.approx(at_read_time - unmoved, abs=0.1e6)


def test_referred_read_of_a_dead_swing_fails():
    time, dd = ramp(4.00e9, 0.0, stop=3.5e-9, amplitude=0.5)
    with pytest.raises(MeasureError):
        oscillator.referred(time, dd, 2e-9, 3.5e-9, 0.0)


def test_referred_sweep_reads_each_code_at_its_own_rate(tmp_path):
    for name, slope in (("osc_21_0.txt", 6e6), ("osc_21_1.txt", -3e6)):
        time, dd = ramp(4.00e9, slope / 1e-9, stop=oscillator.SIZED_SETTLE + oscillator.SIZED_WINDOW)
        write_table(tmp_path / name, {"time": time, "dd": dd})
    rates = oscillator.creep_by_code([9e15, -4.5e15])
    found = oscillator.read_sweep(tmp_path, {21: ["osc_21_0.txt", "osc_21_1.txt"]}, oscillator.SIZED_SETTLE,
                                  oscillator.SIZED_WINDOW, rates=rates)[21]
    assert found == pytest.approx([4.00e9 + 6e6 * oscillator.READ_TIME / 1e-9,
                                   4.00e9 - 3e6 * oscillator.READ_TIME / 1e-9], abs=0.1e6)


def test_creep_of_known_ramps_in_both_directions():
    time, dd = ramp(4.00e9, 10e6 / 1e-9)
    assert oscillator.creep(time, dd, 3e-9, 6e-9) == pytest.approx(10e6 / 1e-9, rel=0.02)
    time, dd = ramp(4.00e9, -5e6 / 1e-9)
    assert oscillator.creep(time, dd, 3e-9, 6e-9) == pytest.approx(-5e6 / 1e-9, rel=0.02)


def test_creep_over_too_short_a_span_or_a_dead_swing_fails():
    time, dd = ramp(4.00e9, 10e6 / 1e-9)
    with pytest.raises(MeasureError):
        oscillator.creep(time, dd, 3e-9, 4.5e-9)
    time, dd = ramp(4.00e9, 10e6 / 1e-9, amplitude=0.5)
    with pytest.raises(MeasureError):
        oscillator.creep(time, dd, 3e-9, 6e-9)


def test_creep_rates_read_each_run_to_its_end(tmp_path):
    time, dd = ramp(4.00e9, 8e6 / 1e-9)
    write_table(tmp_path / "osc_00_0.txt", {"time": time, "dd": dd})
    assert oscillator.creep_rates(tmp_path, ["osc_00_0.txt"]) == pytest.approx([8e6 / 1e-9], rel=0.02)
    with pytest.raises(spice.SimulationError):
        oscillator.creep_rates(tmp_path, ["osc_00_1.txt"])


def test_creep_falls_with_the_bank_units_off():
    rates = oscillator.creep_by_code([2e15, 4e15])
    assert rates(0, 1) == pytest.approx(4e15)
    assert rates(63, 0) == pytest.approx(0.0)
    assert rates(21, 0) == pytest.approx(2e15 * 42 / 63)
    assert rates(42) == pytest.approx(3e15 * 21 / 63)


# ------------------------------------------------------------------------------
# Kick sizing
# ------------------------------------------------------------------------------

def stepped_swing(first, final, step_time=1e-9, stop=6e-9):
    """A 4 GHz swing of amplitude first until step_time, then final."""
    time = np.linspace(0, stop, 240001)
    amplitude = np.where(time < step_time, first, final)
    return time, amplitude * np.sin(2 * math.pi * 4e9 * time)


def test_kick_scale_of_a_known_swing():
    time, dd = stepped_swing(0.5, 1.5)
    assert oscillator.kick_scale(time, dd, 3e-9, 5e-9) == pytest.approx(3.0, rel=1e-3)


def test_kick_scale_of_a_falling_swing_is_below_one():
    time, dd = stepped_swing(2.0, 1.5)
    assert oscillator.kick_scale(time, dd, 3e-9, 5e-9) == pytest.approx(0.75, rel=1e-3)


def test_kick_scale_of_a_dead_oscillator_fails():
    time, dd = stepped_swing(0.5, 0.2)
    with pytest.raises(MeasureError):
        oscillator.kick_scale(time, dd, 3e-9, 5e-9)


def test_kick_scales_read_each_table(tmp_path):
    for name, first in (("osc_00_0.txt", 0.5), ("osc_63_0.txt", 0.75)):
        time, dd = stepped_swing(first, 1.5)
        write_table(tmp_path / name, {"time": time, "dd": dd})
    scales = oscillator.kick_scales(tmp_path, {0: ["osc_00_0.txt"], 63: ["osc_63_0.txt"]})
    assert scales[0] == pytest.approx([3.0], rel=1e-3)
    assert scales[63] == pytest.approx([2.0], rel=1e-3)


def test_kick_scales_of_a_missing_table_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        oscillator.kick_scales(tmp_path, {0: ["osc_00_0.txt"]})


def test_kicks_run_linear_in_code_at_each_point():
    kicks = oscillator.by_code({0: [2.0, 3.0], 63: [4.0, 1.0]})
    assert kicks(0, 0) == pytest.approx(2.0)
    assert kicks(63, 1) == pytest.approx(1.0)
    assert kicks(21, 0) == pytest.approx(2.0 + 2.0 / 3)
    assert kicks(21, 1) == pytest.approx(3.0 - 2.0 / 3)
    assert kicks(21) == pytest.approx(2.5)
    assert kicks(42) == pytest.approx(2.5)


def test_kicks_need_both_end_codes():
    with pytest.raises(MeasureError):
        oscillator.by_code({0: [2.0, 3.0]})
    with pytest.raises(MeasureError):
        oscillator.by_code({0: [2.0, 3.0], 63: [4.0]})


def test_sized_kick_needs_a_positive_scale():
    assert oscillator.sized_kick(1.0) == "ikick d_p d_n pulse(0 2.0000m 0 20p 20p 200p 1)"
    for scale in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            oscillator.sized_kick(scale)


COUNTED_LOG = """Circuit Equations = 1270
Transient timepoints = 1065
Accepted timepoints = 1035
Transient iterations = 3571
Transient iterations for the last time point = 0
"""


def test_counts_of_a_counted_run():
    assert oscillator.run_counts(COUNTED_LOG) == (1065, 3571)


def test_counts_missing_or_garbled_fail():
    with pytest.raises(spice.SimulationError):
        oscillator.run_counts(COUNTED_LOG.replace("Transient iterations = 3571\n", ""))
    with pytest.raises(spice.SimulationError):
        oscillator.run_counts(COUNTED_LOG.replace("= 1065", "= 1065.5"))


def test_counted_deck_prints_its_counts_before_the_end(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS)
    corner.header = tmp_path / "header.spice"
    text, _ = oscillator.deck(corner, "osc_01_0", 1, (0.5, 0.7))
    lines = oscillator.counted(text).splitlines()
    assert lines.index("rusage all") == lines.index(".endc") - 1
    with pytest.raises(spice.SimulationError):
        oscillator.counted("* no control\n.end\n")


def test_vp_rails_reach_both_supply_rails(tmp_path):
    import osc

    corner = corner_with(tmp_path, NEW_CELLS)
    corner.vdd = 1.71
    assert osc.vp_rails(corner) == [(0.50, 0.0), (1.20, 1.71)]


# ------------------------------------------------------------------------------
# Tuning loads
# ------------------------------------------------------------------------------

def tuning_run(c_vp, c_vint, step, time):
    """A running oscillator whose tuning sources deliver c * step at their steps, with 8 GHz ripple."""
    dd = 2.0 * np.sin(2 * math.pi * 4e9 * time)

    def current(capacitance, at):
        inside = (time >= at) & (time < at + 100e-12)
        pulse = np.where(inside, capacitance * step / 100e-12, 0.0)
        ripple = 3e-4 * np.sin(2 * math.pi * 8e9 * time + 0.3)
        # as ngspice reports it, from the positive node through the source
        return -(pulse + ripple)

    return dd, current(c_vp, oscillator.LOAD_VP_TIME), current(c_vint, oscillator.LOAD_VINT_TIME)


def test_tuning_loads_known_answer():
    time = np.linspace(0, oscillator.LOAD_STOP, 200001)
    up = oscillator.load_charges(time, *tuning_run(120e-15, 450e-15, oscillator.LOAD_STEP, time))
    down = oscillator.load_charges(time, *tuning_run(130e-15, 430e-15, -oscillator.LOAD_STEP, time))
    found = oscillator.load_capacitances(up, down)
    assert found["c_vp"] == pytest.approx(125e-15, rel=1e-3)
    assert found["c_vint"] == pytest.approx(440e-15, rel=1e-3)


def test_tuning_loads_swapped_runs_fail():
    time = np.linspace(0, oscillator.LOAD_STOP, 200001)
    up = oscillator.load_charges(time, *tuning_run(120e-15, 450e-15, oscillator.LOAD_STEP, time))
    down = oscillator.load_charges(time, *tuning_run(130e-15, 430e-15, -oscillator.LOAD_STEP, time))
    with pytest.raises(MeasureError):
        oscillator.load_capacitances(down, up)


def test_tuning_loads_on_a_dead_oscillator_fail():
    time = np.linspace(0, oscillator.LOAD_STOP, 200001)
    dd, vp_current, vint_current = tuning_run(120e-15, 450e-15, oscillator.LOAD_STEP, time)
    with pytest.raises(MeasureError):
        oscillator.load_charges(time, dd * np.exp(-time / 0.8e-9), vp_current, vint_current)


# ------------------------------------------------------------------------------
# Rail current and pushing
# ------------------------------------------------------------------------------

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def test_rail_current_over_whole_divided_cycles(tmp_path):
    time = np.linspace(0, oscillator.SETTLE + oscillator.WINDOW, 40001)
    columns = {"time": time, "dd": 2.0 * np.sin(2 * math.pi * 4e9 * time),
               "divided": 0.4 * np.sin(2 * math.pi * 2e9 * time),
               "i(vsense)": 9e-3 + 4e-3 * np.sin(2 * math.pi * 2e9 * time + 1.0)}
    write_table(tmp_path / "rail_30.txt", columns)
    assert oscillator.read_rail(tmp_path, "rail_30") == pytest.approx(9e-3, rel=1e-4)
    columns["i(vsense)"] = -columns["i(vsense)"]
    write_table(tmp_path / "rail_31.txt", columns)
    with pytest.raises(MeasureError):
        oscillator.read_rail(tmp_path, "rail_31")


# Pushing: vdd carries 15 mV peak at 20 MHz, and the frequency moves by
# K * 15 mV * cos(w t + phase), so the answer is K exp(j phase).
TONE = 20e6
RIPPLE = 15e-3
CARRIER = 4.0e9


def pushed_run(gain, phase, stop=None, carrier=CARRIER, supply_phase=0.0, vdd=1.8, settling=0.0, tau=300e-9):
    """A run whose frequency also settles by settling (Hz) with time constant tau, as the bias nodes do."""
    stop = oscillator.PUSH_SETTLE + oscillator.PUSH_PERIODS / TONE + oscillator.PUSH_MARGIN if stop is None else stop
    time = np.arange(0.0, stop, 2e-12)
    omega = 2 * math.pi * TONE
    deviation = gain * RIPPLE
    excess = deviation / TONE * (np.sin(omega * time + phase + supply_phase) - math.sin(phase + supply_phase))
    excess += 2 * math.pi * settling * tau * (1 - np.exp(-time / tau))
    dd = 2.0 * np.sin(2 * math.pi * carrier * time + excess)
    supply = vdd + RIPPLE * np.cos(omega * time + supply_phase)
    return time, dd, supply


@pytest.mark.parametrize("gain, phase", [(112e6, 0.0), (-40e6, 0.0), (80e6, math.radians(50)),
                                         (25e6, math.radians(-120))])
def test_pushing_known_answer(gain, phase):
    found = oscillator.pushing_from(*pushed_run(gain, phase), 1.8)
    assert abs(found - gain * cmath.rect(1, phase)) < 0.01 * abs(gain)


def test_pushing_in_phase_with_vdd_is_positive_and_real():
    found = oscillator.pushing_from(*pushed_run(60e6, 0.0), 1.8)
    assert found.real == pytest.approx(60e6, rel=0.01)
    assert abs(found.imag) < 0.01 * 60e6


def test_pushing_through_a_settling_frequency():
    # The frequency falls by 1.2 MHz over the window, about as at tt. A fit
    # to edge times with a straight-line drift misses here by 14 MHz/V.
    found = oscillator.pushing_from(*pushed_run(110e6, math.radians(-3), settling=3e6, tau=150e-9), 1.8)
    assert abs(found - 110e6 * cmath.rect(1, math.radians(-3))) < 2e6


def test_pushing_follows_the_supply_phase():
    found = oscillator.pushing_from(*pushed_run(80e6, math.radians(50), supply_phase=1.1), 1.8)
    assert abs(found - 80e6 * cmath.rect(1, math.radians(50))) < 0.8e6


def test_pushing_too_short_a_run_fails():
    stop = oscillator.PUSH_SETTLE + 1.5 / TONE
    with pytest.raises(MeasureError):
        oscillator.pushing_from(*pushed_run(80e6, 0.0, stop=stop), 1.8)


def test_pushing_too_few_edges_fails():
    with pytest.raises(MeasureError):
        oscillator.pushing_from(*pushed_run(0.1e6, 0.0, carrier=100e6), 1.8)


def test_pushing_with_a_missing_edge_fails():
    time, dd, supply = pushed_run(80e6, 0.0)
    middle = oscillator.PUSH_SETTLE + 40e-9
    dd = np.where((time > middle) & (time < middle + 0.25e-9), np.abs(dd), dd)
    with pytest.raises(MeasureError):
        oscillator.pushing_from(time, dd, supply, 1.8)


def test_pushing_needs_the_corner_supply_and_its_ripple():
    time, dd, supply = pushed_run(80e6, 0.0)
    with pytest.raises(MeasureError):
        oscillator.pushing_from(time, dd, supply, 1.71)
    with pytest.raises(MeasureError):
        oscillator.pushing_from(time, dd, np.full_like(time, 1.8), 1.8)


def test_pushing_read_from_its_table(tmp_path):
    time, dd, supply = pushed_run(80e6, math.radians(50))
    write_table(tmp_path / "push_07.txt", {"time": time, "dd": dd, "v(vdd)": supply})
    found = oscillator.read_pushing(tmp_path, [("push_07", "")], 1.8)
    assert abs(found - 80e6 * cmath.rect(1, math.radians(50))) < 0.8e6
    write_table(tmp_path / "push_08.txt", {"time": time, "dd": dd})
    with pytest.raises(spice.SimulationError):
        oscillator.read_pushing(tmp_path, [("push_08", "")], 1.8)


def test_pushing_deck_ripples_every_supply(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS)
    corner.header = tmp_path / "header.spice"
    (name, text), = oscillator.push_jobs(corner, 5, 0.85, 0.9)
    lines = text.splitlines()
    assert name == "push_05"
    assert "vsupply vdd_quiet 0 {vdd}" in lines
    assert "vripple vdd vdd_quiet sin(0 0.015 2e+07 0 0 0)" in lines
    assert "vband5 band5 0 0" in lines
    assert "vband0 band0 vdd 0" in lines
    assert "vvcoen vco_en vdd 0" in lines
    assert "xrail vdd 0 vdd_clk clk_rail" in lines
    assert any(line.startswith("wrdata push_05.txt dd v(vdd)") for line in lines)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_startup_time_of_a_known_envelope():
    time = np.linspace(0, 60e-9, 1200001)
    enable = oscillator.ENABLE_TIME + oscillator.ENABLE_EDGE / 2
    # swing grows tenfold a ns from 1 mV, 30 ns after the enable, up to 2 V
    growth = 1e-3 * 10 ** ((time - enable - 30e-9) / 1e-9)
    envelope = np.minimum(np.where(time > enable + 30e-9, growth, 1e-3), 2.0)
    dd = envelope * np.sin(2 * math.pi * 4e9 * time)
    expected = 30e-9 + math.log10(0.9 * 2.0 / 1e-3) * 1e-9
    assert oscillator.startup_from(time, dd) == pytest.approx(expected, abs=0.3e-9)


def test_startup_that_never_settles_fails():
    time = np.linspace(0, 60e-9, 1200001)
    dd = (0.5 + 0.03 * time / 1e-9) * np.sin(2 * math.pi * 4e9 * time)
    with pytest.raises(MeasureError):
        oscillator.startup_from(time, dd)


def test_noise_source_is_seeded_and_sized(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS, temp=27.0, seed="7")
    first = oscillator.noise_source(corner, 20e-9)
    assert first == oscillator.noise_source(corner, 20e-9)
    assert first != oscillator.noise_source(corner_with(tmp_path, NEW_CELLS, seed="8"), 20e-9)
    rows = first.splitlines()[1:]
    words = " ".join(row.lstrip("+ ").rstrip(" )") for row in rows).split()
    values = np.array([float(word) for word in words[1::2]])
    sigma = math.sqrt(4 * 1.380649e-23 * 300.15 / oscillator.NOISE_OHMS / (2 * oscillator.NOISE_STEP))
    assert values.size == 2001
    assert np.std(values) == pytest.approx(sigma, rel=0.1)


def test_startup_noise_stops_once_the_swing_has_grown(tmp_path):
    corner = corner_with(tmp_path, NEW_CELLS, temp=27.0, seed="7")
    corner.header = tmp_path / "header.spice"
    _, text = oscillator.startup_job(corner, 14, 0.85, 0.9)
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("inoise d_p d_n pwl("))
    rows = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        rows.append(line.lstrip("+ ").rstrip(" )"))
    times = [float(word) for word in " ".join(rows).split()[0::2]]
    assert times[-1] == pytest.approx(oscillator.ENABLE_TIME + oscillator.STARTUP_NOISE)
    assert f"tran {oscillator.STEP} {oscillator.ENABLE_TIME + oscillator.STARTUP_STOP:.6e}" in text


def test_supply_moves_every_logic_level():
    lines = oscillator.source_lines(5, 0.85, 0.9, supply="vdd-0.030")
    assert "vdd vdd 0 {vdd-0.030}" in lines
    assert "vband5 band5 0 {0*(vdd-0.030)}" in lines
    assert "vband0 band0 0 {1*(vdd-0.030)}" in lines
    assert "vvcoen vco_en 0 {vdd-0.030}" in lines


def test_save_line_keeps_every_vector_read_once_in_order():
    lines = ["let dd = v(d_p) - v(d_n)", "let divided = v(i_p) - v(i_n)", "wrdata t.txt dd divided i(vsense) v(xvco.vgl) v(d_p)"]
    assert oscillator.save_line(lines) == "save v(d_p) v(d_n) v(i_p) v(i_n) i(vsense) v(xvco.vgl)"


def test_save_line_of_lines_that_read_nothing_fails():
    with pytest.raises(MeasureError):
        oscillator.save_line(["wrdata t.txt dd"])


def test_control_lines_save_before_the_run():
    lines = oscillator.control_lines(1e-9, "t.txt", ["dd", "i(vvp)"])
    assert lines[3] == "save v(d_p) v(d_n) i(vvp)"
    assert lines[4].startswith("tran ")
