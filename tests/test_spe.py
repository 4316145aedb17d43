# ------------------------------------------------------------------------------
# test_spe.py : twin oscillator runs and worst error of the spe bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench import spice
from pllbench.measure import MeasureError

SPE = Path(__file__).resolve().parents[1] / "benches" / "spe.py"
_spec = importlib.util.spec_from_file_location("spe", SPE)
spe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spe)

CENTRE = 3.744e9
K_P = 40e6
K_I = 38e6
C_VP = 480e-15
C_VINT = 560e-15
RAIL = 4.8e-3


# ------------------------------------------------------------------------------
# Synthetic twin run
# ------------------------------------------------------------------------------

def ramp(time, at, height):
    return height * np.clip((time - at) / 20e-12, 0.0, 1.0)


def twin_data(sign, drift=0.0):
    """One twin run: dd at the tuned frequency, the sources' currents into their steps, a steady rail."""
    time = np.linspace(0.0, spe.TWIN_STOP, int(round(spe.TWIN_STOP / 1e-12)) + 1)
    step = sign * spe.TWIN_STEP
    frequency = (CENTRE + drift * time / 1e-9 + K_P * ramp(time, spe.TWIN_VP_TIME, step)
                 + K_I * ramp(time, spe.TWIN_VINT_TIME, step))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])

    # a source delivers charge by a negative current
    vp_current = -C_VP * np.gradient(ramp(time, spe.TWIN_VP_TIME, step), time)
    vint_current = -C_VINT * np.gradient(ramp(time, spe.TWIN_VINT_TIME, step), time)
    return {"time": time, "dd": 2.0 * np.sin(phase), "divided": np.sin(phase / 2),
            "i(vsense)": np.full_like(time, RAIL), "i(vvp)": vp_current, "i(vvint)": vint_current}


def test_twin_reading_known_answer():
    frequencies, charges, rail = spe.twin_reading(twin_data(1))
    assert frequencies[0] == pytest.approx(CENTRE, rel=1e-5)
    assert frequencies[1] - frequencies[0] == pytest.approx(K_P * spe.TWIN_STEP, rel=0.05)
    assert frequencies[2] - frequencies[0] == pytest.approx((K_P + K_I) * spe.TWIN_STEP, rel=0.05)
    assert charges[0] == pytest.approx(C_VP * spe.TWIN_STEP, rel=0.02)
    assert charges[1] == pytest.approx(C_VINT * spe.TWIN_STEP, rel=0.02)
    assert rail == pytest.approx(RAIL)


def test_twin_runs_give_gains_and_loads():
    readings = [spe.twin_reading(twin_data(sign, drift=0.2e6)) for sign in (1, -1)]
    (up_frequencies, up_charges, up_rail), (down_frequencies, down_charges, down_rail) = readings
    gains = spe.twin_gains(up_frequencies, down_frequencies)
    assert gains["k_p"] == pytest.approx(K_P, rel=0.05)
    assert gains["k_i"] == pytest.approx(K_I, rel=0.08)
    assert gains["k_ii"] == 0.0
    assert spe.rail_of(up_rail, down_rail) == pytest.approx(RAIL)


def test_twin_reading_short_swing_or_run_fails():
    data = twin_data(1)
    data["dd"] = data["dd"] * 0.3
    with pytest.raises(MeasureError):
        spe.twin_reading(data)
    cut = {name: values[:-200] for name, values in twin_data(1).items()}
    with pytest.raises(MeasureError):
        spe.twin_reading(cut)


def stub_corner(tmp_path):
    """A corner whose header and netlist hold empty vco and tank cells."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(
        ".subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n ct_g ct_d\n.ends\n"
        ".subckt tank d_p d_n g_p g_n ct_d ct_g vss\n.ends\n")
    return spice.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                           "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(tmp_path)})


def test_twin_decks_step_both_ways(tmp_path):
    corner = stub_corner(tmp_path)
    (up_name, up), (down_name, down) = spe.twin_jobs(corner)
    assert (up_name, down_name) == ("twin_32_up", "twin_32_down")
    vp_at = f"{spe.TWIN_VP_TIME + 20e-12:.6e}"
    assert f"{vp_at} 0.920000)" in up and f"{vp_at} 0.880000)" in down
    vint_at = f"{spe.TWIN_VINT_TIME + 20e-12:.6e}"
    assert f"{vint_at} 0.870000)" in up and f"{vint_at} 0.830000)" in down
    assert f"tran 1e-11 {spe.TWIN_STOP:.6e} 0 1e-11" in up
    assert "vsense vdd_clk vdd_buf 0" in up


# ------------------------------------------------------------------------------
# Gains from the twin frequencies
# ------------------------------------------------------------------------------

def twin(sign, step=spe.TWIN_STEP, drift=0.0):
    return (CENTRE, CENTRE + drift + sign * K_P * step, CENTRE + 2 * drift + sign * (K_P + K_I) * step)


def test_twin_gains_known_answer():
    found = spe.twin_gains(twin(1), twin(-1))
    assert found["k_p"] == pytest.approx(K_P, rel=1e-9)
    assert found["k_i"] == pytest.approx(K_I, rel=1e-9)
    assert found["f_fit"] == pytest.approx(CENTRE)
    # a common drift cancels, a doubled step halves the reading
    assert spe.twin_gains(twin(1, drift=-0.2e6), twin(-1, drift=-0.2e6))["k_p"] == pytest.approx(K_P, rel=1e-9)
    assert spe.twin_gains(twin(1), twin(-1), step=2 * spe.TWIN_STEP)["k_i"] == pytest.approx(K_I / 2, rel=1e-9)


def test_twin_gains_swapped_or_garbled_fail():
    with pytest.raises(MeasureError):
        spe.twin_gains(twin(-1), twin(1))
    with pytest.raises(MeasureError):
        spe.twin_gains(twin(1), (CENTRE, np.nan, CENTRE))
    with pytest.raises(MeasureError):
        spe.twin_gains(twin(1)[:2], twin(-1))
    moved = (CENTRE * 1.001,) + twin(-1)[1:]
    with pytest.raises(MeasureError):
        spe.twin_gains(twin(1), moved)


def test_rail_of_known_answer_and_checks():
    assert spe.rail_of(4.8e-3, 4.8e-3) == pytest.approx(4.8e-3)
    with pytest.raises(MeasureError):
        spe.rail_of(4.8e-3, 4.9e-3)
    with pytest.raises(MeasureError):
        spe.rail_of(-4.8e-3, -4.8e-3)
    with pytest.raises(MeasureError):
        spe.rail_of(4.8e-3, np.nan)


# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------

def test_largest_keeps_the_sign():
    assert spe.largest([3e-12, -8e-12, 5e-12]) == -8e-12
    assert spe.largest([5e-12, -8e-12, 3e-12][::-1]) == -8e-12
    assert spe.largest([-3e-12, 8e-12]) == 8e-12
    assert spe.largest([8e-12, -3e-12]) == 8e-12
    with pytest.raises(MeasureError):
        spe.largest([])


def test_point_names():
    assert [spe.point_name(vint) for vint in spe.LOCK_VINT] == ["lock_050", "lock_085", "lock_120"]


# ------------------------------------------------------------------------------
# Lock deck stepping
# ------------------------------------------------------------------------------

def test_stepping_parse_and_tag():
    tight = spe.Stepping.parse("2.5:1")
    assert tight.step == pytest.approx(2.5e-12)
    assert tight.trtol == 1
    assert tight.tag == "s2p5t1"
    assert spe.Stepping.parse("40:7").tag == "s40t7"
    assert spe.Stepping.parse("7:40").step == pytest.approx(7e-12)


@pytest.mark.parametrize("text", ["40", "40:7:1", "ps:7", "", "0:7", "40:-1"])
def test_stepping_garbled_fails(text):
    with pytest.raises(Exception):
        spe.Stepping.parse(text)


def test_lock_deck_takes_the_stepping(tmp_path):
    corner = stub_corner(tmp_path)
    surface = {"f_fit": 4.0e9, "k_p": 60e6, "k_i": 50e6, "k_ii": 0.0, "k_pi": 0.0, "k_pp": 0.0}
    setup = spe.closedloop.Setup(surface, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    points = spe.lock_points(setup)
    text = spe.lock_deck(corner, setup, points, spe.closedloop.LOCK_OPTIONS, stepping=spe.Stepping(10e-12, 1))
    assert ".option trtol=1" in text.splitlines()
    assert any(line.startswith(".tran 5p") and line.endswith(" 0 1.000e-11") for line in text.splitlines())
    default = spe.lock_deck(corner, setup, points, spe.closedloop.LOCK_OPTIONS)
    assert f".option trtol={spe.LOCK_TRTOL:g}" in default.splitlines()
    assert any(line.endswith(f" 0 {spe.LOCK_STEP:.3e}") for line in default.splitlines() if line.startswith(".tran 5p"))


def test_largest_shift_keeps_the_sign():
    reference = [1e-12, 2e-12, 3e-12]
    assert spe.largest_shift([1.5e-12, 0.5e-12, 3.2e-12], reference) == pytest.approx(-1.5e-12)
    assert spe.largest_shift([1.2e-12, 2e-12, 4.9e-12], reference) == pytest.approx(1.9e-12)
    assert spe.largest_shift(reference, [1.2e-12, 2e-12, 4.9e-12]) == pytest.approx(-1.9e-12)
    with pytest.raises(MeasureError):
        spe.largest_shift([1e-12, 2e-12], reference)
    with pytest.raises(MeasureError):
        spe.largest_shift([], [])
