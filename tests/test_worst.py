# ------------------------------------------------------------------------------
# test_worst.py : worst lock point of the loop rows
# ------------------------------------------------------------------------------

import math

import pytest

import model
from model import loop
from model.parameters import ModelError, Parameters
from pllbench import loopmodel, oscillator
from pllbench.measure import MeasureError

LOOP = dict(kp_hz_per_v=105e6, ki_hz_per_v=88e6, ip_a=500e-6, ii_a=500e-6, r_ohm=16.3e3,
            cp_f=0.6e-12, ci_f=10.8e-12, reset_s=150e-12, loop_delay_s=1e-9,
            kp_fast_share=1.0, kp_bias_tau_s=160e-9, ki_fast_share=1.0, ki_bias_tau_s=160e-9)
SURFACE = {"f_fit": 4.0e9, "k_p": 105e6, "k_i": 87e6, "k_ii": 62e6, "k_pi": 10e6, "k_pp": -3e6}
# Ki measured at each lock point, steeper at the top than the quadratic's 130.4 MHz/V
SLOPES = {0.50: 43.6e6, 0.85: 87e6, 1.20: 155e6}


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

def test_local_gains_are_the_surface_kp_and_the_measured_ki():
    p = Parameters(**LOOP)
    sets = loopmodel.lock_point_sets(p, SURFACE, SLOPES)
    assert list(sets) == [0.50, 0.85, 1.20]
    for vint, each in sets.items():
        di = vint - oscillator.V_I0
        assert each.ki_hz_per_v == SLOPES[vint]
        assert each.kp_hz_per_v == pytest.approx(SURFACE["k_p"] + SURFACE["k_pi"] * di)
        assert each.r_ohm == p.r_ohm and each.ci_f == p.ci_f
        assert each.kp_fast_share == p.kp_fast_share and each.ki_bias_tau_s == p.ki_bias_tau_s


def test_a_negative_slope_gives_no_integral_gain():
    p = Parameters(**LOOP)
    for folded, steep in ((0.50, 1.20), (1.20, 0.50)):
        slopes = {vint: (-5e6 if vint == folded else 227e6 if vint == steep else 87e6) for vint in SLOPES}
        sets = loopmodel.lock_point_sets(p, SURFACE, slopes)
        assert sets[folded].ki_hz_per_v == 0.0
        assert sets[steep].ki_hz_per_v == 227e6
        # with no integral path the crossover is the proportional path's alone, and lowest
        found = model.lock_points(sets, 3e6, 5e6)
        assert found["bandwidth_hz"][folded] < found["bandwidth_hz"][0.85] < found["bandwidth_hz"][steep]


def test_a_surface_with_no_proportional_gain_fails():
    p = Parameters(**LOOP)
    with pytest.raises(ModelError):
        loopmodel.lock_point_sets(p, dict(SURFACE, k_pi=-400e6), SLOPES)


def test_a_lock_point_without_its_slope_fails():
    p = Parameters(**LOOP)
    with pytest.raises(MeasureError):
        loopmodel.lock_point_sets(p, SURFACE, {0.50: 43.6e6, 0.85: 87e6})


def test_slope_points_lie_either_side_of_each_lock_point():
    points = loopmodel.slope_points()
    assert [vint for vint, _ in points] == pytest.approx([0.45, 0.55, 0.80, 0.90, 1.15, 1.25])
    assert {vp for _, vp in points} == {oscillator.V_P0}


def test_central_slopes_of_a_curved_line():
    # f = f0 + 100 MHz/V u + 60 MHz/V^2 u^2 about 0.85 V: the central difference is the slope exactly
    def line(vint):
        return 4e9 + 100e6 * (vint - 0.85) + 60e6 * (vint - 0.85) ** 2
    slopes = loopmodel.central_slopes([line(vint) for vint, _ in loopmodel.slope_points()])
    for vint, value in slopes.items():
        assert value == pytest.approx(100e6 + 120e6 * (vint - 0.85), rel=1e-9)
    # swapped points give a falling line, which the sets then read as no integral gain
    swapped = loopmodel.central_slopes([line(vint) for vint, _ in reversed(loopmodel.slope_points())],
                                       points=tuple(reversed(loopmodel.LOCK_VINT)))
    assert all(value < 0 for value in swapped.values())


@pytest.mark.parametrize("frequencies", [[4e9] * 5, [4e9, 4.01e9, math.nan, 4e9, 4e9, 4e9],
                                         [4e9, 4.01e9, -1.0, 4e9, 4e9, 4e9], []])
def test_central_slopes_reject_missing_and_garbled_points(frequencies):
    with pytest.raises(MeasureError):
        loopmodel.central_slopes(frequencies)


def test_lock_slopes_run_the_points_of_the_band(monkeypatch):
    runs = []

    def sweep(corner, folder, codes, points, loaded=True, probed=()):
        runs.append((codes, list(points)))
        return {codes[0]: [4e9 + 90e6 * (vint - 0.85) for vint, _ in points]}, {}, []

    monkeypatch.setattr(oscillator, "sweep", sweep)
    slopes = loopmodel.lock_slopes(None, None, 12)
    assert runs == [([12], loopmodel.slope_points())]
    assert slopes == pytest.approx({0.50: 90e6, 0.85: 90e6, 1.20: 90e6})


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
