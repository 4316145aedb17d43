# ------------------------------------------------------------------------------
# test_startdrift.py : frequency after the oscillator's enable
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import spice, startdrift
from pllbench.measure import MeasureError

ENABLE = 2e-9
STOP = ENABLE + startdrift.RUN
SETTLED = 4.0e9


def start_run(offset, amplitude=1.6, step=5e-12, stop=STOP, grow=20e-9):
    """dd of an oscillator enabled at ENABLE, swing growing over grow, frequency SETTLED + offset(t)."""
    time = np.arange(0.0, stop, step)
    after = np.clip(time - ENABLE, 0.0, None)
    frequency = SETTLED + offset(after)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    swing = amplitude * np.clip(after / grow, 0.0, 1.0)
    return time, swing * np.sin(phase)


def still(time):
    return {node: np.full(time.size, 1.3) for node in startdrift.SLOW_NODES}


def decaying(after):
    return 3e6 * np.exp(-after / 15e-9)


def test_a_decaying_offset_is_read_with_its_sign_and_held_at_zero_to_the_span():
    time, dd = start_run(decaying)
    found = startdrift.offsets(time, dd, still(time), enable=ENABLE)
    times, offset = found["times_s"], found["offset_hz"]
    assert times[-1] == pytest.approx(2e-6)
    assert offset[-1] == 0.0
    assert np.all(np.diff(times) > 0)
    # the first read comes once the swing passes the floor, 1.0 V of 1.6 V
    assert 11e-9 < times[0] < 15e-9
    for at in (20e-9, 40e-9):
        index = int(np.argmin(np.abs(times - at)))
        assert offset[index] == pytest.approx(decaying(times[index]), abs=0.1e6)
    # a frequency that falls to its final value reads high, not low
    assert offset[0] > 1e6


def test_a_rising_offset_reads_negative():
    time, dd = start_run(lambda after: -decaying(after))
    found = startdrift.offsets(time, dd, still(time), enable=ENABLE)
    assert found["offset_hz"][0] < -1e6


def test_a_frequency_still_moving_fails():
    time, dd = start_run(lambda after: -5e12 * after)
    with pytest.raises(MeasureError, match="still moves"):
        startdrift.offsets(time, dd, still(time), enable=ENABLE)


def test_a_node_still_moving_fails_and_a_still_one_passes():
    time, dd = start_run(decaying)
    nodes = still(time)
    nodes["xvco.vgl"] = 1.3 - 20e3 * time
    with pytest.raises(MeasureError, match="xvco.vgl"):
        startdrift.offsets(time, dd, nodes, enable=ENABLE)
    nodes["xvco.vgl"] = 1.3 - 1e3 * time
    startdrift.offsets(time, dd, nodes, enable=ENABLE)


def test_a_swing_that_never_grows_fails():
    time, dd = start_run(decaying, amplitude=0.5)
    with pytest.raises(MeasureError, match="floor"):
        startdrift.offsets(time, dd, still(time), enable=ENABLE)


def test_a_short_run_fails():
    time, dd = start_run(decaying, stop=40e-9)
    with pytest.raises(MeasureError):
        startdrift.offsets(time, dd, still(time), enable=ENABLE)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        startdrift.read_start(tmp_path, "start_12")


def test_the_deck_starts_from_standby_and_writes_the_slow_nodes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco "
                     "d_p d_n g_p g_n ct_g ct_d\n.ends vco\n.subckt tank d_p d_n g_p g_n ct_d ct_g vss\n.ends tank\n")
    corner = SimpleNamespace(netlist=cells, header=tmp_path / "header.spice", temp=125.0, seed="", vdd=1.8)
    name, text = startdrift.start_job(corner, 12, 0.85, 0.90)
    assert name == "start_12"
    assert "vvcoen" not in text
    assert "renable vco_en_source vco_en 200" in text
    assert "inoise d_p d_n pwl(" in text
    assert "band3 0 {1*(vdd)}" in text and "band4 0 {0*(vdd)}" in text
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert all(f"v({node})" in wrdata for node in startdrift.SLOW_NODES)


def test_the_run_from_standby_gives_the_start_up_time(tmp_path):
    # the swing grows linearly over 20 ns, so it stays within 10 % of its
    # final value from 18 ns after the enable, less half the enable's edge
    time, dd = start_run(decaying)
    nodes = still(time)
    names = ["time", "dd"] + [f"v({node})" for node in startdrift.SLOW_NODES]
    columns = [time, dd] + [nodes[node] for node in startdrift.SLOW_NODES]
    np.savetxt(tmp_path / "start_12.txt", np.column_stack(columns), header=" ".join(names), comments="")
    found = startdrift.read_start(tmp_path, "start_12")
    assert found["startup_s"] == pytest.approx(18e-9, abs=0.5e-9)
    assert found["times_s"][-1] == pytest.approx(2e-6)


# ------------------------------------------------------------------------------
# Run again where the tail still moves
# ------------------------------------------------------------------------------

def late_dip(after):
    """The bypass's kick at 120 ns, 0.6 MHz down and back with 21 ns."""
    late = np.clip(after - 120e-9, 0.0, None)
    return np.where(after > 120e-9, -0.6e6 * np.exp(-late / 21e-9), 0.0)


def ramp(after):
    return -5e12 * after


def fake_runs(monkeypatch, offset, garble=()):
    """spice.run replaced by a writer of the table of start_run up to the deck's own stop; returns the names run."""
    names = []

    def run(text, folder, name):
        stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
        time, dd = start_run(offset, stop=stop)
        columns = ["time", "dd"] + [f"v({node})" for node in startdrift.SLOW_NODES if name not in garble]
        values = [time, dd] + [np.full(time.size, 1.3)] * (len(columns) - 2)
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / f"{name}.txt", np.column_stack(values), header=" ".join(columns), comments="")
        names.append((name, stop))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return names


@pytest.fixture
def corner(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco "
                     "d_p d_n g_p g_n ct_g ct_d\n.ends vco\n.subckt tank d_p d_n g_p g_n ct_d ct_g vss\n.ends tank\n")
    return SimpleNamespace(netlist=cells, header=tmp_path / "header.spice", temp=125.0, seed="", vdd=1.8)


def test_the_late_dip_moves_the_tail_of_the_first_run():
    time, dd = start_run(late_dip)
    with pytest.raises(startdrift.StillMoving, match=r"moves by \+[1-9]"):
        startdrift.offsets(time, dd, still(time), enable=ENABLE)


def test_a_settled_run_is_not_run_again(monkeypatch, corner, tmp_path):
    names = fake_runs(monkeypatch, decaying)
    found = startdrift.frequency_after_start(corner, tmp_path / "drift", 12, 0.85)
    assert [name for name, _ in names] == ["start_12"]
    assert found["run_s"] == startdrift.RUN


def test_a_tail_still_moving_is_read_from_one_longer_run(monkeypatch, corner, tmp_path):
    names = fake_runs(monkeypatch, late_dip)
    found = startdrift.frequency_after_start(corner, tmp_path / "drift", 12, 0.85)
    assert names == [("start_12", pytest.approx(ENABLE + startdrift.RUN)),
                     ("start_12_long", pytest.approx(ENABLE + startdrift.LONG_RUN))]
    assert found["run_s"] == startdrift.LONG_RUN
    times, offset = found["times_s"], found["offset_hz"]
    assert times[-2] > startdrift.LONG_RUN - 5e-9 and times[-1] == pytest.approx(2e-6)
    # the dip is read with its sign and size, and nothing before it
    for at in (100e-9, 131e-9, 160e-9):
        index = int(np.argmin(np.abs(times - at)))
        assert offset[index] == pytest.approx(late_dip(times[index]), abs=0.03e6)
    assert offset[int(np.argmin(np.abs(times - 131e-9)))] < -0.3e6


def test_a_longer_run_still_moving_fails_with_both_reads(monkeypatch, corner, tmp_path):
    names = fake_runs(monkeypatch, ramp)
    with pytest.raises(startdrift.StillMoving, match=r"-(4\.9|5\.0)\d+ MHz/us .*\(400 ns\), .* -(4\.9|5\.0)\d+ MHz/us .*\(200 ns\)"):
        startdrift.frequency_after_start(corner, tmp_path / "drift", 12, 0.85)
    assert [name for name, _ in names] == ["start_12", "start_12_long"]


def test_a_garbled_longer_run_fails(monkeypatch, corner, tmp_path):
    fake_runs(monkeypatch, late_dip, garble=("start_12_long",))
    with pytest.raises(spice.SimulationError, match="no column"):
        startdrift.frequency_after_start(corner, tmp_path / "drift", 12, 0.85)


def test_a_swing_that_never_grows_is_not_run_again(monkeypatch, corner, tmp_path):
    names = fake_runs(monkeypatch, lambda after: 0.0 * after)
    monkeypatch.setattr(startdrift, "cycle_frequencies",
                        lambda *args: (_ for _ in ()).throw(MeasureError("the swing never reaches the floor")))
    with pytest.raises(MeasureError, match="floor"):
        startdrift.frequency_after_start(corner, tmp_path / "drift", 12, 0.85)
    assert len(names) == 1
