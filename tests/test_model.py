# ------------------------------------------------------------------------------
# test_model.py : known answers of the phase-domain model
# ------------------------------------------------------------------------------

import cmath
import json
import math

import numpy as np
import pytest
from scipy import integrate, optimize

import model
from model import loop, noise, ripple
from model.parameters import ModelError, Parameters

# Typical loop constants, with every noise and ripple term off
BASE = dict(
    kp_hz_per_v=80e6, ki_hz_per_v=90e6, ip_a=500e-6, ii_a=500e-6,
    r_ohm=19.6e3, cp_f=0.52e-12, ci_f=13e-12, reset_s=150e-12, loop_delay_s=1e-9,
    kp_fast_share=1.0, kp_bias_tau_s=160e-9, ki_fast_share=1.0, ki_bias_tau_s=160e-9,
    ip_noise_a_per_rthz=0.0, ii_noise_a_per_rthz=0.0, pump_flicker_corner_hz=0.0,
    vp_noise_v_per_rthz=0.0, vgate_noise_v_per_rthz=0.0,
    oscillator_noise_dbc_per_hz=((1e3, -300.0), (1e9, -300.0)),
    detector_jitter_s=0.0, output_jitter_s=0.0,
    pushing_hz_per_v=0, vdd_clk_per_vdd=0, output_delay_s_per_v_clk=0, output_delay_s_per_v=0,
    feedback_delay_s_per_v_clk=0, divider_delay_s_per_v=0, vp_per_vdd=0,
    hold_droop_v=0.0, wake_early_s=0.0, wake_late_s=0.0, startup_s=40e-9, release_s=152e-9,
)


def loop_with(**changes):
    return Parameters(**dict(BASE, **changes))


def continuous_loop(crossover_hz, zero_ratio, pole_ratio, delay_s=0.0):
    """Constants of L(s) = K (1 + s/wz) / (s^2 (1 + s/wp)) with unity gain at crossover_hz,
    and its margin.

    K = Ki Ii / (N Ci), 1/wz = Kp Ip R Ci / (Ki Ii) + R Cp, 1/wp = R Cp
    """
    wc = 2 * math.pi * crossover_hz
    wz, wp = wc / zero_ratio, wc * pole_ratio
    gain = wc ** 2 * math.sqrt(1 + (wc / wp) ** 2) / math.sqrt(1 + (wc / wz) ** 2)
    ratio, current, r, ci = 32, 500e-6, 20e3, 10e-12
    cp = 1 / (wp * r)
    ki = gain * ratio * ci / current
    kp = (1 / wz - r * cp) * ki / (r * ci)
    margin = math.degrees(math.atan(wc / wz) - math.atan(wc / wp))
    parameters = loop_with(kp_hz_per_v=kp, ki_hz_per_v=ki, ip_a=current, ii_a=current,
                           r_ohm=r, cp_f=cp, ci_f=ci, loop_delay_s=delay_s)
    return parameters, margin


def linear_response(p, reference_s):
    """e_n = -x_n - sum over k of h(kT - D) e_(n-k), the small-error loop by convolution."""
    count = len(reference_s)
    lead = loop.lead_s(p, np.arange(count) * p.period_s - p.loop_delay_s)
    errors = np.zeros(count)
    for n in range(count):
        errors[n] = -reference_s[n] - np.dot(lead[1:n + 1], errors[n - 1::-1][:n]) if n else -reference_s[0]
    return errors


def with_doublets(p, kp_share=0.56, kp_tau=160e-9, ki_share=0.65, ki_tau=120e-9):
    return p.replace(kp_fast_share=kp_share, kp_bias_tau_s=kp_tau, ki_fast_share=ki_share, ki_bias_tau_s=ki_tau)


def continuous_crossover(p):
    """Crossover and margin of the continuous loop F(f) exp(-j w D), by root finding."""
    def gain(f):
        return complex(loop.forward(p, f)) * cmath.exp(-2j * math.pi * f * p.loop_delay_s)

    grid = np.geomspace(1e3, 60e6, 4000)
    index = next(i for i, f in enumerate(grid) if abs(gain(f)) < 1)
    fc = optimize.brentq(lambda f: abs(gain(f)) - 1, grid[index - 1], grid[index], xtol=1e-6)
    phase = np.unwrap([cmath.phase(gain(f)) for f in np.append(grid[:index], fc)])
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return fc, 180 + math.degrees(phase[-1])


def old_open_loop(p, frequency_hz):
    """The open loop as it was written before the tuning response, for a = 1."""
    period = p.period_s
    z = np.exp(2j * math.pi * np.asarray(frequency_hz, dtype=float) * period)
    whole, part = divmod(p.loop_delay_s, period)
    a = math.exp(-period / p.tau_s)
    step = 1 / (z - 1)
    decay = math.exp(part / p.tau_s) * a / (z - a)
    ramp = period * z / (z - 1) ** 2 - part / (z - 1)
    scale = z ** -whole / p.oscillator_hz
    return (p.kp_hz_per_v * p.ip_a * p.r_ohm * (step - decay) + p.ki_hz_per_v * p.ii_a / p.ci_f * ramp) * scale


# ------------------------------------------------------------------------------
# Crossover and margin
# ------------------------------------------------------------------------------

def test_sampled_loop_matches_a_continuous_loop_far_below_the_reference():
    p, margin = continuous_loop(200e3, zero_ratio=4, pole_ratio=4)
    fc, sampled = loop.crossover(p)
    assert fc == pytest.approx(200e3, rel=2e-3)
    assert margin == pytest.approx(61.93, abs=0.01)
    assert sampled == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("delay_s", [1e-9, 9.5e-9])
def test_open_loop_is_the_sum_of_its_samples(delay_s):
    # Abel sum just outside the unit circle, since the samples of h grow without end
    p = loop_with(loop_delay_s=delay_s)
    k = np.arange(1, 3_000_000)
    z = (1 + 1e-5) * np.exp(2j * math.pi * 3.9e6 * p.period_s)
    direct = np.sum(loop.lead_s(p, k * p.period_s - delay_s) * z ** -k.astype(float))
    assert loop.open_loop(p, 3.9e6) == pytest.approx(direct, rel=2e-4)


@pytest.mark.parametrize("crossover_hz", [100e3, 200e3, 400e3])
def test_loop_delay_costs_its_phase_at_crossover(crossover_hz):
    without, _ = continuous_loop(crossover_hz, 6, 4, delay_s=0.0)
    with_delay, _ = continuous_loop(crossover_hz, 6, 4, delay_s=2e-9)
    fc, margin = loop.crossover(with_delay)
    drop = loop.crossover(without)[1] - margin
    assert drop == pytest.approx(360 * fc * 2e-9, rel=0.1)


def test_margin_falls_as_the_crossover_rises():
    margins = [loop.crossover(continuous_loop(fc, 6, 4, delay_s=1e-9)[0])[1] for fc in (1e6, 2e6, 4e6, 8e6)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))
    # the continuous margin of these ratios is 66.50 degrees
    assert margins[0] == pytest.approx(66.50 - 360 * 1e6 * 1e-9, abs=0.3)
    assert margins[-1] < 66.50 - 360 * 8e6 * 1e-9


def test_filter_for_meets_its_targets():
    p = loop_with(kp_hz_per_v=100e6, ki_hz_per_v=110e6)
    r, cp, ci = loop.filter_for(p, crossover_hz=3.9e6, zero_ratio=6, pole_ratio=4)
    chosen = p.replace(r_ohm=r, cp_f=cp, ci_f=ci)
    assert loop.crossover(chosen)[0] == pytest.approx(3.9e6, rel=1e-6)
    assert loop.zero_hz(chosen) == pytest.approx(3.9e6 / 6, rel=1e-9)
    assert loop.pole_hz(chosen) == pytest.approx(4 * 3.9e6, rel=1e-9)


def test_spread_brackets_the_nominal_loop():
    p = loop_with()
    fc, margin = loop.crossover(p)
    worst = loop.spread(p)
    assert worst["bandwidth_low_mhz"] < fc / 1e6 < worst["bandwidth_high_mhz"]
    assert worst["phase_margin_low_deg"] < margin
    assert worst["lowest"]["gain"] < 1 < worst["highest"]["gain"]
    assert len(worst["cases"]) == 81
    # Ip * Kp alone moves the crossover roughly in proportion
    assert worst["bandwidth_high_mhz"] / worst["bandwidth_low_mhz"] > 1.3


def test_a_loop_above_unity_to_nyquist_fails():
    with pytest.raises(ModelError):
        loop.crossover(loop_with(kp_hz_per_v=80e9, ki_hz_per_v=90e9))


@pytest.mark.parametrize("tau_s", [20e-9, 160e-9, 2e-6])
def test_a_whole_fast_share_is_the_loop_without_a_doublet(tau_s, monkeypatch):
    p = loop_with(kp_bias_tau_s=tau_s, ki_bias_tau_s=tau_s / 2)
    grid = np.geomspace(1e4, 60e6, 50)
    assert np.allclose(loop.open_loop(p, grid), old_open_loop(p, grid), rtol=1e-12, atol=0)
    now = loop.crossover(p)
    monkeypatch.setattr(loop, "open_loop", old_open_loop)
    before = loop.crossover(p)
    assert now == pytest.approx(before, rel=1e-9)


@pytest.mark.parametrize("delay_s", [1e-9, 9.5e-9])
@pytest.mark.parametrize("kp_tau_s", [30e-9, 19.6e3 * 0.52e-12, 160e-9])
def test_open_loop_with_doublets_is_the_sum_of_its_samples(delay_s, kp_tau_s):
    # the middle time constant is R Cp itself, where two terms of h(t) meet
    p = with_doublets(loop_with(loop_delay_s=delay_s), kp_tau=kp_tau_s)
    k = np.arange(1, 3_000_000)
    z = (1 + 1e-5) * np.exp(2j * math.pi * 3.9e6 * p.period_s)
    direct = np.sum(loop.lead_s(p, k * p.period_s - delay_s) * z ** -k.astype(float))
    whole, part = divmod(delay_s, p.period_s)
    step = 1 / (z - 1)
    decay = loop.sampled_decay(z, 1 / p.tau_s, part, p.period_s)
    ramp = p.period_s * z / (z - 1) ** 2 - part / (z - 1)
    bias_p = kp_tau_s * 0.44 * loop.sampled_difference(z, kp_tau_s, p.tau_s, part, p.period_s)
    bias_i = 120e-9 * 0.35 * (step - loop.sampled_decay(z, 1 / 120e-9, part, p.period_s))
    closed = (80e6 * 500e-6 * 19.6e3 * (step - decay - bias_p) + 90e6 * 500e-6 / 13e-12 * (ramp - bias_i)) * z ** -whole / 4e9
    assert closed == pytest.approx(direct, rel=2e-4)


def test_lead_follows_the_bias_node_equations():
    # proportional path alone: Cp discharges through R, the bias node follows vp through tp
    p = with_doublets(loop_with(ki_hz_per_v=0.0), kp_share=0.5, kp_tau=40e-9)

    def rates(t, state):
        v, slow, lead = state
        seen = 0.5 * v + 0.5 * slow
        return [-v / p.tau_s, (v - slow) / 40e-9, p.kp_hz_per_v * seen / p.oscillator_hz]

    # one second of error puts Ip * 1 s on Cp
    times = np.array([1e-9, 10e-9, 50e-9, 200e-9, 1e-6])
    solved = integrate.solve_ivp(rates, (0, 1e-6), [p.ip_a / p.cp_f, 0.0, 0.0], t_eval=times,
                                 method="Radau", rtol=1e-11, atol=1e-14)
    assert loop.lead_s(p, times) == pytest.approx(solved.y[2], rel=1e-7)


def test_equal_time_constants_meet_smoothly():
    p = loop_with()
    times = np.array([0.0, 1e-9, 8e-9, 30e-9, 200e-9])
    equal = loop.lead_s(with_doublets(p, kp_tau=p.tau_s), times)
    near = loop.lead_s(with_doublets(p, kp_tau=p.tau_s * (1 + 1e-7)), times)
    assert np.allclose(equal, near, rtol=1e-6, atol=0)
    assert np.all(np.isfinite(loop.open_loop(with_doublets(p, kp_tau=p.tau_s), np.geomspace(1e3, 60e6, 20))))


@pytest.mark.parametrize("shares", [(0.56, 160e-9, 0.65, 120e-9), (0.4, 400e-9, 0.8, 60e-9)])
def test_sampled_loop_with_doublets_matches_the_continuous_loop(shares):
    # doublets a decade under a 200 kHz crossover and around it
    p, _ = continuous_loop(200e3, zero_ratio=4, pole_ratio=4)
    kp_share, kp_tau, ki_share, ki_tau = shares
    p = with_doublets(p, kp_share, kp_tau * 20, ki_share, ki_tau * 20)
    fc, margin = loop.crossover(p)
    expected_fc, expected_margin = continuous_crossover(p)
    assert fc == pytest.approx(expected_fc, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.02)
    # the doublet moves the loop by much more than the tolerance
    plain_fc, plain_margin = loop.crossover(with_doublets(p, 1.0, kp_tau, 1.0, ki_tau))
    assert plain_fc / fc > 1.2 and plain_margin - margin > 3


def test_doublets_lower_the_typical_crossover_and_margin():
    p = loop_with(kp_hz_per_v=106e6, ki_hz_per_v=100e6, ip_a=611e-6, ii_a=375e-6, r_ohm=12.8e3,
                  cp_f=0.6e-12, ci_f=11.3e-12, loop_delay_s=0.5e-9)
    settled = loop.crossover(p)
    slow = loop.crossover(with_doublets(p, 0.56, 160e-9, 0.61, 160e-9))
    assert settled[0] == pytest.approx(continuous_crossover(p)[0], rel=0.01)
    assert slow[0] == pytest.approx(continuous_crossover(with_doublets(p, 0.56, 160e-9, 0.61, 160e-9))[0], rel=0.01)
    assert slow[0] < 0.75 * settled[0]
    assert slow[1] < settled[1] - 5


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def test_phase_step_starts_early_and_returns_to_zero():
    trace = model.phase_step(loop_with())
    # a delayed reference leaves fb early, so the error is negative
    assert trace.errors_s[0] == pytest.approx(-0.2e-9, abs=1e-15)
    assert np.all(trace.errors_s[:5] < 0)
    assert abs(trace.errors_s[-1]) < 0.01e-12
    assert trace.vp_swing_v > 0


def test_frequency_step_leaves_no_steady_error():
    p = loop_with()
    trace = model.frequency_step(p)
    assert trace.errors_s[0] == 0
    # a faster reference leaves fb late
    assert np.max(trace.errors_s) > 100e-12
    assert abs(trace.errors_s[-1]) < 0.05e-12
    # vint has carried the oscillator up by 0.5 percent of 4.0 GHz
    assert trace.vint_swing_v == pytest.approx(0.005 * 4e9 / 90e6, rel=0.05)


def test_small_step_follows_the_linear_loop():
    p = loop_with()
    trace = model.phase_step(p, step_s=0.1e-12, cycles=120)
    assert np.allclose(trace.errors_s, linear_response(p, np.full(120, 0.1e-12)), atol=1e-18)


def test_small_step_with_doublets_follows_the_linear_loop():
    p = with_doublets(loop_with())
    trace = model.phase_step(p, step_s=0.1e-12, cycles=120)
    assert np.allclose(trace.errors_s, linear_response(p, np.full(120, 0.1e-12)), atol=1e-18)
    # the doublet slows the correction
    plain = model.phase_step(loop_with(), step_s=0.1e-12, cycles=120)
    assert abs(trace.errors_s[3]) > abs(plain.errors_s[3]) + 0.01e-12


def frequency_after(p, state, dt, tuning=None, span=1e-14):
    from model import transient
    before = transient.advance(p, state, dt, tuning)
    after = transient.advance(p, state, dt + span, tuning)
    return (after.theta - before.theta) / span


@pytest.mark.parametrize("share, tau_s", [(0.56, 160e-9), (0.8, 20e-9)])
def test_a_tuning_step_shows_the_fast_share_at_once_and_the_settled_gain_later(share, tau_s):
    from model import transient
    p = with_doublets(loop_with(ki_hz_per_v=0.0), kp_share=share, kp_tau=tau_s)
    # the proportional pump holds vp at Ip R, which the bias node has not yet seen
    held = p.ip_a * p.r_ohm
    state = transient.State(v=held, u=0.0, theta=0.0, pump=1, v_slow=0.0)
    step = p.kp_hz_per_v * held
    assert frequency_after(p, state, 0.0) - 4e9 == pytest.approx(share * step, rel=1e-6)
    assert frequency_after(p, state, tau_s) - 4e9 == pytest.approx((1 - (1 - share) / math.e) * step, rel=1e-6)
    assert frequency_after(p, state, 10 * tau_s) - 4e9 == pytest.approx(step, rel=1e-4)
    assert transient.advance(p, state, 10 * tau_s).v_slow == pytest.approx(held, rel=1e-4)

    # the same of vint, with the pumps off
    p = with_doublets(loop_with(), ki_share=share, ki_tau=tau_s)
    state = transient.State(v=0.0, u=0.01, theta=0.0, u_slow=0.0)
    assert frequency_after(p, state, 0.0) - 4e9 == pytest.approx(share * 0.9e6, rel=1e-6)
    assert frequency_after(p, state, 10 * tau_s) - 4e9 == pytest.approx(0.9e6, rel=1e-4)


def test_pulse_width_bends_a_large_step():
    p = loop_with()
    large = model.phase_step(p, step_s=1e-9, cycles=60)
    linear = linear_response(p, np.full(60, 1e-9))
    difference = np.max(np.abs(large.errors_s - linear))
    assert 1e-13 < difference < 0.1 * 1e-9


@pytest.mark.parametrize("pump", [1, -1, 0])
@pytest.mark.parametrize("shares", [(1.0, 1.0), (0.56, 0.65)])
def test_advance_integrates_the_tuning_surface(pump, shares):
    from model import transient
    p = with_doublets(loop_with(), kp_share=shares[0], kp_tau=25e-9, ki_share=shares[1], ki_tau=4e-9)
    tuning = model.Tuning(kp_hz_per_v=70e6, ki_hz_per_v=120e6, kii_hz_per_v2=60e6, kpi_hz_per_v2=-40e6,
                          kpp_hz_per_v2=25e6)
    start = transient.State(v=0.13, u=-0.21, theta=5.0, pump=pump, v_slow=0.05, u_slow=-0.15)
    dt = 3e-9
    a = pump * p.ip_a * p.r_ohm
    s = pump * p.ii_a / p.ci_f

    def rates(t, state):
        v = a + (start.v - a) * math.exp(-t / p.tau_s)
        u = start.u + s * t
        v_slow, u_slow, _ = state
        seen_v = shares[0] * v + (1 - shares[0]) * v_slow
        seen_u = shares[1] * u + (1 - shares[1]) * u_slow
        return [(v - v_slow) / 25e-9, (u - u_slow) / 4e-9, tuning.frequency(p.oscillator_hz, seen_v, seen_u)]

    solved = integrate.solve_ivp(rates, (0, dt), [start.v_slow, start.u_slow, 0.0], method="DOP853",
                                 rtol=1e-13, atol=1e-12)
    after = transient.advance(p, start, dt, tuning)
    assert after.theta - start.theta == pytest.approx(solved.y[2, -1], abs=1e-6)
    assert after.v_slow == pytest.approx(solved.y[0, -1], rel=1e-9)
    assert after.u_slow == pytest.approx(solved.y[1, -1], rel=1e-9)
    assert after.u == pytest.approx(start.u + s * dt)
    # the surface's terms, not the full-swing gains, set the count: about 0.02 cycles here
    linear = transient.advance(p, start, dt)
    assert abs(linear.theta - after.theta) > 1e-3


def test_a_linear_tuning_is_the_full_swing_loop():
    p = loop_with()
    plain = model.frequency_step(p, cycles=60)
    same = model.frequency_step(p, cycles=60, tuning=model.Tuning.linear(p))
    assert np.array_equal(plain.errors_s, same.errors_s)


def test_a_steeper_surface_shortens_the_frequency_step():
    p = loop_with()
    plain = model.frequency_step(p, cycles=120)
    # Ki rising with vint: the step meets 90 MHz/V at lock and more above it
    steeper = model.frequency_step(p, cycles=120, tuning=model.Tuning(kp_hz_per_v=80e6, ki_hz_per_v=90e6,
                                                                       kii_hz_per_v2=150e6))
    assert np.max(steeper.errors_s) < np.max(plain.errors_s)
    # vint moves less, as the surface reaches 20 MHz sooner: 90 u + 150 u^2 = 20 MHz
    assert steeper.vint_swing_v == pytest.approx((-90 + math.sqrt(90 ** 2 + 4 * 150 * 20)) / 300, rel=0.05)
    assert steeper.vint_swing_v < plain.vint_swing_v


def test_wake_with_no_offset_stays_locked():
    p = loop_with(wake_early_s=0.0, wake_late_s=0.0, hold_droop_v=0.0)
    error, swing = model.relock(p)
    assert error < 1e-16
    assert swing < 1e-9


def test_relock_takes_the_worse_first_error_in_either_order():
    late = loop_with(wake_early_s=-0.1e-9, wake_late_s=0.3e-9)
    early = loop_with(wake_early_s=-0.3e-9, wake_late_s=0.1e-9)
    only_late = model.wake(late, 0.3e-9)
    only_early = model.wake(early, -0.3e-9)
    assert only_late.errors_s[0] == pytest.approx(0.3e-9, abs=1e-15)
    assert only_early.errors_s[0] == pytest.approx(-0.3e-9, abs=1e-15)
    for p, only in ((late, only_late), (early, only_early)):
        inside = (only.edges_s >= 1e-6) & (only.edges_s <= 2e-6)
        error, swing = model.relock(p)
        assert error == pytest.approx(np.max(np.abs(only.errors_s[inside])))
        assert swing == pytest.approx(only.vp_swing_v)


def test_wake_compares_one_period_after_the_release():
    assert model.wake(loop_with(), 0.0).edges_s[0] == pytest.approx(160e-9)
    assert model.wake(loop_with(release_s=200e-9), 0.0).edges_s[0] == pytest.approx(208e-9)
    with pytest.raises(ModelError):
        loop_with(startup_s=160e-9, release_s=152e-9)


def test_droop_leaves_the_oscillator_slow():
    trace = model.wake(loop_with(hold_droop_v=2e-3), 0.0)
    # 2 mV under vint0 with 90 MHz/V is 180 kHz slow, so fb comes late
    assert trace.errors_s[1] == pytest.approx(180e3 / 4e9 * 8e-9, rel=0.05)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_agreement_in_both_orders():
    transistor = np.array([0.0, -200e-12, -150e-12, -50e-12])
    modelled = np.array([0.0, -180e-12, -150e-12, -70e-12])
    assert model.agreement_pct(modelled, transistor) == pytest.approx(10.0)
    assert model.agreement_pct(transistor, modelled) == pytest.approx(20 / 180 * 100)


def test_agreement_rejects_missing_garbled_and_unequal_inputs():
    good = [1e-12, 2e-12, 3e-12]
    for bad in (None, [], [1e-12, math.nan, 3e-12], [1e-12, "x", 3e-12], [1e-12, 2e-12]):
        with pytest.raises(ModelError):
            model.agreement_pct(bad, good)
        with pytest.raises(ModelError):
            model.agreement_pct(good, bad)
    with pytest.raises(ModelError):
        model.agreement_pct(good, [0.0, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Random jitter
# ------------------------------------------------------------------------------

def test_white_oscillator_noise_with_no_loop_gain():
    # crossover near 100 Hz, so the whole band sees the free-running oscillator
    p = loop_with(kp_hz_per_v=2e3, ki_hz_per_v=2e3, oscillator_noise_dbc_per_hz=((1e3, -120.0), (1e9, -120.0)))
    expected = math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    shares = model.jitter(p)
    assert shares["oscillator"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert shares["total"] == pytest.approx(expected * 1e12, rel=1e-3)


def test_output_phase_noise_is_six_db_under_the_oscillator():
    p = loop_with(kp_hz_per_v=2e3, ki_hz_per_v=2e3, oscillator_noise_dbc_per_hz=((1e3, -120.0), (1e9, -120.0)))
    levels = noise.output_phase_noise(p, np.array([1e6, 10e6]))
    assert np.allclose(levels["oscillator"], -120 - 20 * math.log10(2), atol=0.01)


def test_oscillator_noise_follows_its_slope_beyond_the_points():
    p = loop_with(oscillator_noise_dbc_per_hz=((1e6, -110.0), (10e6, -130.0)))
    assert noise.oscillator_dbc(p, np.array([1e5, 3.162e6, 1e8])) == pytest.approx([-90.0, -120.0, -150.0], abs=0.01)


def test_white_detector_jitter_inside_the_loop_band():
    p = loop_with(detector_jitter_s=1e-12)
    shares = model.jitter(p, low_hz=1e3, high_hz=20e3)
    expected = math.sqrt(2 * (1e-12) ** 2 * 8e-9 * (20e3 - 1e3))
    assert shares["detector"] == pytest.approx(expected * 1e12, rel=0.01)


def test_white_pump_noise_inside_the_loop_band():
    # Far under the zero the integral pump's error reaches the output at unity,
    # and the integral path corrects what the proportional pump adds.
    p = loop_with(ip_noise_a_per_rthz=10e-12, ii_noise_a_per_rthz=10e-12)
    proportional, integral = loop.pump_transfers(p, 1e4)
    assert abs(integral) == pytest.approx(1.0, abs=0.01)
    assert abs(proportional) < 0.02
    expected = math.sqrt((10e-12 / 500e-6) ** 2 * 150e-12 * 8e-9 * (20e3 - 1e3))
    assert model.jitter(p, low_hz=1e3, high_hz=20e3)["pumps"] == pytest.approx(expected * 1e12, rel=0.02)


def test_output_path_jitter_adds_directly():
    p = loop_with(output_jitter_s=0.4e-12, detector_jitter_s=0.3e-12)
    shares = model.jitter(p)
    assert shares["output"] == pytest.approx(0.4, rel=1e-9)
    assert shares["total"] == pytest.approx(math.hypot(0.4, shares["detector"]), rel=1e-9)


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

def test_output_path_ripple():
    p = loop_with(output_delay_s_per_v_clk=27e-12, vdd_clk_per_vdd=1.0)
    assert model.ripple_pp_ps(p)["total"] == pytest.approx(0.81, rel=1e-9)


def test_equal_paths_in_phase_and_in_anti_phase():
    same = loop_with(output_delay_s_per_v=10e-12 * 1j, divider_delay_s_per_v=10e-12 * 1j)
    opposite = loop_with(output_delay_s_per_v=10e-12 * 1j, divider_delay_s_per_v=-10e-12 * 1j)
    assert model.ripple_pp_ps(same)["total"] == pytest.approx(0.6, rel=1e-9)
    assert model.ripple_pp_ps(opposite)["total"] == pytest.approx(0.0, abs=1e-12)
    assert model.ripple_pp_ps(opposite)["output"] == pytest.approx(0.3, rel=1e-9)


def test_pushing_with_no_loop_gain():
    p = loop_with(kp_hz_per_v=2e3, ki_hz_per_v=2e3, pushing_hz_per_v=14e6)
    expected = 0.030 * 14e6 / (2 * math.pi * 20e6 * 4e9)
    assert model.ripple_pp_ps(p)["pushing"] == pytest.approx(expected * 1e12, rel=1e-3)


def test_feedback_delay_is_cancelled_by_the_loop_in_band():
    p = loop_with(feedback_delay_s_per_v_clk=10e-12, vdd_clk_per_vdd=1.0, ripple_hz=20e3)
    # a late fb edge makes the loop pull the output early by as much
    assert ripple.phasors(p)["feedback"] == pytest.approx(-10e-12, rel=0.01)


# ------------------------------------------------------------------------------
# Parameters and report
# ------------------------------------------------------------------------------

def test_missing_and_garbled_parameters_fail():
    values = dict(BASE)
    del values["ci_f"]
    with pytest.raises(ModelError):
        model.parameters.from_dict(values)
    with pytest.raises(ModelError):
        loop_with(r_ohm=math.nan)
    with pytest.raises(ModelError):
        loop_with(cp_f=0.0)
    with pytest.raises(ModelError):
        loop_with(oscillator_noise_dbc_per_hz=((1e6, -110.0),))
    with pytest.raises(ModelError):
        loop_with(wake_early_s=0.2e-9, wake_late_s=-0.2e-9)


def test_saved_set_reads_back(tmp_path):
    p = loop_with(pushing_hz_per_v=3e6 - 4e6j)
    model.save(p, tmp_path / "model.json")
    assert model.load(tmp_path / "model.json") == p
    (tmp_path / "bad.json").write_text("{\"kp_hz_per_v\": ")
    with pytest.raises(ModelError):
        model.load(tmp_path / "bad.json")
    record = json.loads((tmp_path / "model.json").read_text())
    record["pushing_hz_per_v"] = 3e6
    (tmp_path / "scalar.json").write_text(json.dumps(record))
    with pytest.raises(ModelError):
        model.load(tmp_path / "scalar.json")


def test_report_lines():
    lines = model.report(loop_with(detector_jitter_s=0.3e-12, output_delay_s_per_v=10e-12))
    names = [line.split(" = ")[0] for line in lines]
    assert names[:3] == ["bandwidth_mhz", "phase_margin_deg", "jitter_ps"]
    assert "ripple_jitter_pp_ps" in names
    assert all(f"jitter_share_{source}_ps" in names for source in noise.SOURCES)
    assert all(f"ripple_share_{path}_pp_ps" in names for path in ripple.PATHS)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_relock_needs_the_standby_figures():
    loop_only = {name: value for name, value in BASE.items()
                 if name not in ("hold_droop_v", "wake_early_s", "wake_late_s", "startup_s", "release_s")}
    p = Parameters(**loop_only)
    assert model.bandwidth_mhz(p) > 0
    with pytest.raises(ModelError):
        model.relock(p)


LOOP_NAMES = ("kp_hz_per_v", "ki_hz_per_v", "ip_a", "ii_a", "r_ohm", "cp_f", "ci_f", "reset_s", "loop_delay_s",
              "kp_fast_share", "kp_bias_tau_s", "ki_fast_share", "ki_bias_tau_s")


def test_loop_rows_need_only_the_loop_constants():
    names = LOOP_NAMES
    p = Parameters(**{name: BASE[name] for name in names})
    assert model.bandwidth_mhz(p) == pytest.approx(model.bandwidth_mhz(loop_with()))
    with pytest.raises(ModelError):
        model.jitter(p)
    with pytest.raises(ModelError):
        model.ripple_pp_ps(p)
    with pytest.raises(TypeError):
        Parameters(**{name: BASE[name] for name in names[1:]})


@pytest.mark.parametrize("missing", ["kp_fast_share", "kp_bias_tau_s", "ki_fast_share", "ki_bias_tau_s"])
def test_a_set_without_its_tuning_response_fails(missing):
    values = {name: BASE[name] for name in LOOP_NAMES if name != missing}
    with pytest.raises(TypeError):
        Parameters(**values)
    with pytest.raises(ModelError):
        model.parameters.from_dict(values)


@pytest.mark.parametrize("name, value", [("kp_fast_share", 0.0), ("ki_fast_share", -0.5), ("kp_bias_tau_s", 0.0),
                                         ("ki_bias_tau_s", math.nan), ("kp_fast_share", "x")])
def test_a_garbled_tuning_response_fails(name, value):
    with pytest.raises((ModelError, ValueError)):
        loop_with(**{name: value})


def test_bias_noise_is_filtered_by_the_bias_node():
    p = with_doublets(loop_with(), kp_tau=160e-9, ki_tau=120e-9)
    low, high = noise.bias_gain(p, np.array([1e3, 100e6]))
    assert abs(low) == pytest.approx(80e6 + 90e6, rel=1e-4)
    assert abs(high) == pytest.approx(abs(80e6 / (1 + 2j * math.pi * 100e6 * 160e-9)
                                          + 90e6 / (1 + 2j * math.pi * 100e6 * 120e-9)), rel=1e-12)
    assert abs(high) < 0.02 * abs(low)
    kp, ki = loop.tuning_gains(p, 1e9)
    assert abs(kp) == pytest.approx(0.56 * 80e6, rel=1e-3)
    assert abs(ki) == pytest.approx(0.65 * 90e6, rel=1e-3)
