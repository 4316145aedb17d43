# ------------------------------------------------------------------------------
# test_worst.py : worst lock point of the loop rows
# ------------------------------------------------------------------------------

import math

import pytest

import model
from model import loop
from model.parameters import ModelError, Parameters
from pllbench import loopmodel, oscillator

LOOP = dict(kp_hz_per_v=105e6, ki_hz_per_v=88e6, ip_a=500e-6, ii_a=500e-6, r_ohm=16.3e3,
            cp_f=0.6e-12, ci_f=10.8e-12, reset_s=150e-12, loop_delay_s=1e-9)
SURFACE = {"f_fit": 4.0e9, "k_p": 105e6, "k_i": 87e6, "k_ii": 62e6, "k_pi": 10e6, "k_pp": -3e6}


def reversed_dict(figures):
    return dict(reversed(list(figures.items())))


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures, expected", [
    ({0.50: 3.2e6, 1.20: 4.0e6}, 0.50),
    ({0.50: 3.5e6, 1.20: 4.9e6}, 1.20),
    ({0.50: 2.9e6, 0.85: 3.05e6, 1.20: 4.0e6}, 0.50),
    ({0.50: 4.0e6, 1.20: 5.2e6}, 1.20),
])
def test_bandwidth_worst_is_nearest_either_limit(figures, expected):
    for order in (figures, reversed_dict(figures)):
        assert model.nearest_limit(order, 3e6, 5e6) == (expected, figures[expected])


@pytest.mark.parametrize("figures", [{"a": 61.0, "b": 57.5}, {"a": 57.5, "b": 61.0}])
def test_lowest_and_highest_in_both_orders(figures):
    assert model.lowest(figures)[1] == 57.5
    assert model.highest(figures)[1] == 61.0
    assert figures[model.lowest(figures)[0]] == 57.5


@pytest.mark.parametrize("figures", [{}, {"a": float("nan"), "b": 1.0}, {"a": None}, {"a": "4.0"}])
def test_a_missing_or_garbled_figure_fails(figures):
    with pytest.raises(ModelError):
        model.lowest(figures)
    with pytest.raises(ModelError):
        model.highest(figures)
    with pytest.raises(ModelError):
        model.nearest_limit(figures, 3e6, 5e6)


def test_limits_must_rise():
    with pytest.raises(ModelError):
        model.nearest_limit({"a": 4e6}, 5e6, 3e6)


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def test_local_gains_follow_the_surface():
    p = Parameters(**LOOP)
    sets = loopmodel.lock_point_sets(p, SURFACE)
    assert list(sets) == [0.50, 0.85, 1.20]
    for vint, each in sets.items():
        di = vint - oscillator.V_I0
        assert each.ki_hz_per_v == pytest.approx(SURFACE["k_i"] + 2 * SURFACE["k_ii"] * di)
        assert each.kp_hz_per_v == pytest.approx(SURFACE["k_p"] + SURFACE["k_pi"] * di)
        assert each.r_ohm == p.r_ohm and each.ci_f == p.ci_f
    # k_ii > 0 here, so Ki rises along the window, 43.6 to 130.4 MHz/V
    assert sets[0.50].ki_hz_per_v == pytest.approx(43.6e6)
    assert sets[1.20].ki_hz_per_v == pytest.approx(130.4e6)


def test_a_surface_that_folds_back_gives_no_integral_gain():
    p = Parameters(**LOOP)
    for k_ii in (200e6, -200e6):
        sets = loopmodel.lock_point_sets(p, dict(SURFACE, k_ii=k_ii))
        folded, steep = (0.50, 1.20) if k_ii > 0 else (1.20, 0.50)
        assert sets[folded].ki_hz_per_v == 0.0
        assert sets[steep].ki_hz_per_v == pytest.approx(87e6 + 140e6)
        # with no integral path the crossover is the proportional path's alone, and lowest
        found = model.lock_points(sets, 3e6, 5e6)
        assert found["bandwidth_hz"][folded] < found["bandwidth_hz"][0.85] < found["bandwidth_hz"][steep]


def test_a_surface_with_no_proportional_gain_fails():
    p = Parameters(**LOOP)
    with pytest.raises(ModelError):
        loopmodel.lock_point_sets(p, dict(SURFACE, k_pi=-400e6))


def test_lock_points_pick_each_worst_in_both_orders():
    p = Parameters(**LOOP)
    sets = {0.50: p.replace(ki_hz_per_v=43e6), 1.20: p.replace(ki_hz_per_v=130e6)}
    for order in (sets, reversed_dict(sets)):
        found = model.lock_points(order, 3e6, 5e6)
        low_fc, low_margin = loop.crossover(sets[0.50])
        high_fc, high_margin = loop.crossover(sets[1.20])
        # the steeper integral curve pulls the zero toward fc and costs margin
        assert high_margin < low_margin - 3
        assert found["worst_margin"] == (1.20, high_margin)
        assert found["phase_margin_deg"][0.50] == low_margin
        expected = 0.50 if min(low_fc - 3e6, 5e6 - low_fc) < min(high_fc - 3e6, 5e6 - high_fc) else 1.20
        assert found["worst_bandwidth"] == (expected, found["bandwidth_hz"][expected])


def test_bandwidth_worst_can_lie_at_the_high_end():
    p = Parameters(**LOOP)
    sets = {0.50: p.replace(kp_hz_per_v=95e6), 1.20: p.replace(kp_hz_per_v=125e6)}
    for order in (sets, reversed_dict(sets)):
        found = model.lock_points(order, 3e6, 5e6)
        assert found["bandwidth_hz"][1.20] > 4.5e6 > found["bandwidth_hz"][0.50] > 3.5e6
        assert found["worst_bandwidth"][0] == 1.20
        assert math.isclose(found["worst_bandwidth"][1], found["bandwidth_hz"][1.20])


def test_no_lock_point_fails():
    with pytest.raises(ModelError):
        model.lock_points({}, 3e6, 5e6)
