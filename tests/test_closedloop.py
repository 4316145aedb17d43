# ------------------------------------------------------------------------------
# test_closedloop.py : settling test, step runs and static error
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench import closedloop, oscillator
from pllbench.measure import MeasureError

SPE = Path(__file__).resolve().parents[1] / "benches" / "spe.py"
_spec = importlib.util.spec_from_file_location("spe", SPE)
spe = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spe)

SURFACE = {"f_fit": 4.01e9, "k_p": 60e6, "k_i": 150e6, "k_ii": -40e6, "k_pi": 0.0, "k_pp": 0.0}


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def pulse_corners(edges, high, width, rise=20e-12):
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - rise / 2, 0.0), (edge + rise / 2, high),
                    (edge + width - rise / 2, high), (edge + width + rise / 2, 0.0)]
    return corners


def loop_data(ref, errors, vdd=1.8, vp=None, current=None):
    """ref and fb rising at the given times, with vp and the pump current on the same grid."""
    fb = np.asarray(ref) + np.asarray(errors)
    stop = ref[-1] + closedloop.PERIOD
    waves = {"v(ref)": pulse_corners(ref, vdd, closedloop.PERIOD / 2),
             "v(fb)": pulse_corners(fb, closedloop.FB_LEVEL, 2e-9)}
    grid = np.unique(np.concatenate([[time for time, _ in corners] for corners in waves.values()]
                                    + [np.linspace(0, stop, 4001)]))
    data = {"time": grid}
    for name, corners in waves.items():
        times, values = zip(*corners)
        data[name] = np.interp(grid, times, values)
    data["v(vp)"] = np.full_like(grid, 0.9) if vp is None else vp(grid)
    data["i(vsense_i)"] = np.zeros_like(grid) if current is None else current(grid)
    return data


# ------------------------------------------------------------------------------
# Settling test
# ------------------------------------------------------------------------------

def test_settle_test_known_answer():
    errors = [10e-12] * 16 + [11.5e-12] * 16
    done, change = closedloop.settle_test(errors)
    assert done
    assert change == pytest.approx(1.5e-12, abs=1e-18)
    done, change = closedloop.settle_test([10e-12] * 16 + [13e-12] * 16)
    assert not done
    assert change == pytest.approx(3e-12, abs=1e-18)


def test_settle_test_sign_and_order():
    rising = [0.0] * 16 + [-3e-12] * 16
    falling = [-3e-12] * 16 + [0.0] * 16
    assert closedloop.settle_test(rising)[1] == pytest.approx(-3e-12, abs=1e-18)
    assert closedloop.settle_test(falling)[1] == pytest.approx(3e-12, abs=1e-18)


def test_settle_test_uses_only_the_last_windows():
    errors = [1e-9] * 40 + [5e-12] * 32
    assert closedloop.settle_test(errors)[0]


def test_settle_test_short_or_garbled_fails():
    with pytest.raises(MeasureError):
        closedloop.settle_test([0.0] * 31)
    with pytest.raises(MeasureError):
        closedloop.settle_test([0.0] * 31 + [np.nan])


def test_settle_schedule_ends_at_the_cap():
    assert closedloop.settle_schedule(200, 100, 400) == [200, 300, 400]
    assert closedloop.settle_schedule(200, 150, 400) == [200, 350, 400]
    assert closedloop.settle_schedule(400, 100, 400) == [400]
    with pytest.raises(ValueError):
        closedloop.settle_schedule(500, 100, 400)


# ------------------------------------------------------------------------------
# Step runs
# ------------------------------------------------------------------------------

def test_step_edges_phase_and_frequency():
    phase = closedloop.step_edges("phase", 3)
    lead = closedloop.FIRST_EDGE + (closedloop.STEP_LEAD - 1) * closedloop.PERIOD
    assert phase[closedloop.STEP_LEAD - 1] == pytest.approx(lead)
    assert phase[closedloop.STEP_LEAD] - lead == pytest.approx(closedloop.PERIOD + 0.2e-9)
    frequency = closedloop.step_edges("frequency", 3)
    assert np.diff(frequency[closedloop.STEP_LEAD - 1:]) == pytest.approx([closedloop.PERIOD / 1.005] * 3)
    with pytest.raises(ValueError):
        closedloop.step_edges("amplitude", 3)


def test_step_response_known_answer():
    count = closedloop.STEP_CYCLES + 6
    ref = closedloop.FIRST_EDGE + np.arange(count) * closedloop.PERIOD
    step_time = ref[4]
    errors = np.where(np.arange(count) < 4, 5e-12, -200e-12 * 0.9 ** (np.arange(count) - 4))

    def vp(time):
        return 0.9 + np.where(time >= step_time, -0.12 * np.exp(-(time - step_time) / 50e-9), 0.0)

    data = loop_data(ref, errors, vp=vp)
    found, swing = closedloop.step_response(data, 1.8, step_time)
    assert found.size == closedloop.STEP_CYCLES
    assert found[0] == pytest.approx(-200e-12, abs=0.5e-12)
    assert found[1] == pytest.approx(-180e-12, abs=0.5e-12)
    assert swing == pytest.approx(0.12, abs=2e-3)


def test_step_response_too_short_fails():
    ref = closedloop.FIRST_EDGE + np.arange(20) * closedloop.PERIOD
    data = loop_data(ref, np.zeros(20))
    with pytest.raises(MeasureError):
        closedloop.step_response(data, 1.8, ref[4])


# ------------------------------------------------------------------------------
# Static error
# ------------------------------------------------------------------------------

def test_zero_charge_error_known_answer():
    # 0.5 fC a ps, zero at -12 ps
    errors = np.array([10e-12, 9e-12, -30e-12, -31e-12])
    charges = 0.5e-15 / 1e-12 * (errors + 12e-12)
    assert closedloop.zero_charge_error(errors, charges) == pytest.approx(-12e-12, abs=1e-15)
    assert closedloop.zero_charge_error(errors[::-1], charges[::-1]) == pytest.approx(-12e-12, abs=1e-15)


def test_zero_charge_error_sign_and_garbage():
    errors = np.array([10e-12, -30e-12])
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors, -0.5e-3 * (errors + 12e-12))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors, np.array([1e-15, np.nan]))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(np.array([1e-12, 1e-12]), np.array([1e-15, 2e-15]))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors[:1], np.array([1e-15]))


def test_cycle_charges_known_answer():
    time = np.linspace(0, 40e-9, 40001)
    edges = np.array([4e-9, 12e-9, 20e-9])
    # 100 uA for 100 ps after each edge, so 10 fC a cycle
    current = np.where(((time - 4e-9) % 8e-9) < 100e-12, 100e-6, 0.0)
    charges = closedloop.cycle_charges(time, current, edges)
    assert charges == pytest.approx([10e-15, 10e-15], rel=2e-2)


def test_static_error_from_a_synthetic_sweep():
    first, used = closedloop.SWEEP_FIRST, 2 * closedloop.SWEEP_FIRST
    ref = np.array(closedloop.sweep_edges(used)) + closedloop.EDGE / 2
    errors = np.where(np.arange(used) < first, 10e-12, -30e-12)
    # each cycle's charge follows its error at 0.5 fC a ps, zero at -14 ps
    width = 1e-9

    def current(time):
        found = np.zeros_like(time)
        for edge, error in zip(ref, errors):
            found += np.where((time >= edge) & (time < edge + width), 0.5e-15 / 1e-12 * (error + 14e-12) / width, 0.0)
        return found

    data = loop_data(ref, errors, current=current)
    assert closedloop.static_error(data, 1.8) == pytest.approx(-14e-12, abs=0.3e-12)


def test_centred_surface_meets_the_target():
    for vint in (0.5, 0.85, 1.2):
        moved = closedloop.centred(SURFACE, vint)
        assert oscillator.surface(moved, vint, oscillator.V_P0) == pytest.approx(oscillator.TARGET, abs=1.0)


# ------------------------------------------------------------------------------
# spe bench helpers
# ------------------------------------------------------------------------------

def test_gains_recover_a_known_surface():
    def point(vint, vp):
        return (vint, vp, oscillator.surface(SURFACE, vint, vp))

    found = spe.gains(point(0.85, 0.9), point(0.5, 0.9), point(1.2, 0.9), point(0.85, 1.1))
    assert found["k_p"] == pytest.approx(60e6, rel=1e-9)
    assert found["k_i"] == pytest.approx(150e6, rel=1e-9)
    assert found["k_ii"] == pytest.approx(-40e6, rel=1e-9)
    # window ends given the wrong way round
    with pytest.raises(MeasureError):
        spe.gains(point(0.85, 0.9), point(1.2, 0.9), point(0.5, 0.9), point(0.85, 1.1))
    with pytest.raises(MeasureError):
        spe.gains(point(0.85, 0.9), point(0.5, 0.9), (1.2, 0.9, np.nan), point(0.85, 1.1))


def test_gains_reject_a_falling_oscillator():
    falling = dict(SURFACE, k_p=-60e6)

    def point(vint, vp):
        return (vint, vp, oscillator.surface(falling, vint, vp))

    with pytest.raises(MeasureError):
        spe.gains(point(0.85, 0.9), point(0.5, 0.9), point(1.2, 0.9), point(0.85, 1.1))


def test_largest_keeps_the_sign():
    assert spe.largest([3e-12, -8e-12, 5e-12]) == -8e-12
    assert spe.largest([5e-12, -8e-12, 3e-12][::-1]) == -8e-12
    assert spe.largest([-3e-12, 8e-12]) == 8e-12
    assert spe.largest([8e-12, -3e-12]) == 8e-12
    with pytest.raises(MeasureError):
        spe.largest([])


def test_setup_rejects_missing_loads():
    loads = {"c_vp": 150e-15, "c_vint": 380e-15}
    assert closedloop.Setup(SURFACE, loads, 4.8e-3).rail_current == pytest.approx(4.8e-3)
    with pytest.raises(MeasureError):
        closedloop.Setup(SURFACE, dict(loads, c_vp=0.0), 4.8e-3)
    with pytest.raises(MeasureError):
        closedloop.Setup(SURFACE, loads, -1e-3)
    with pytest.raises(KeyError):
        closedloop.Setup(SURFACE, {"c_vp": 150e-15}, 4.8e-3)
