# ------------------------------------------------------------------------------
# loop.py : sampled open-loop gain, crossover and margin
# ------------------------------------------------------------------------------

import itertools
import math

import numpy as np
from scipy import optimize

from .parameters import ModelError

GRID_POINTS = 600


# ------------------------------------------------------------------------------
# Tuning response
# ------------------------------------------------------------------------------

def doublet(share, tau, s):
    """Share of a tuning step that reaches the varactor, (1 + s a tau) / (1 + s tau)."""
    return (1 + s * share * tau) / (1 + s * tau)


def tuning_gains(p, frequency_hz):
    """Kp and Ki in Hz/V at each frequency, each with its own doublet."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return (p.kp_hz_per_v * doublet(p.kp_fast_share, p.kp_bias_tau_s, s),
            p.ki_hz_per_v * doublet(p.ki_fast_share, p.ki_bias_tau_s, s))


def relative_expm1(x):
    """expm1(x) / x, which is 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    safe = np.where(x == 0, 1.0, x)
    return np.where(x == 0, 1.0, np.expm1(safe) / safe)


def exponential_difference(t, first, second):
    """(exp(-t / first) - exp(-t / second)) / (first - second), also when the two are equal.

    It is written with the slower exponential outside, so that neither
    factor overflows and equal time constants give t exp(-t / tau) / tau^2.
    """
    t = np.asarray(t, dtype=float)
    slow = max(first, second)
    spread = abs(1 / first - 1 / second)
    return np.exp(-t / slow) * t / (first * second) * relative_expm1(-t * spread)


# ------------------------------------------------------------------------------
# Charge response
# ------------------------------------------------------------------------------

def lead_s(p, t):
    """Oscillator lead in seconds at time t after one second of phase error.

    With tau = R Cp, tp and ti the bias nodes' time constants and ap and ai
    the fast shares of vp and vint,

    h(t) = { Kp Ip R [1 - exp(-t/tau) - tp (1 - ap) g(t)]
             + Ki Ii / Ci [t - ti (1 - ai) (1 - exp(-t/ti))] } / f0,   t >= 0
    g(t) = (exp(-t/tp) - exp(-t/tau)) / (tp - tau)
    """
    t = np.maximum(np.asarray(t, dtype=float), 0)
    proportional = p.kp_hz_per_v * p.ip_a * p.r_ohm * (
        -np.expm1(-t / p.tau_s)
        - p.kp_bias_tau_s * (1 - p.kp_fast_share) * exponential_difference(t, p.kp_bias_tau_s, p.tau_s))
    integral = p.ki_hz_per_v * p.ii_a / p.ci_f * (
        t + p.ki_bias_tau_s * (1 - p.ki_fast_share) * np.expm1(-t / p.ki_bias_tau_s))
    return np.where(t > 0, (proportional + integral) / p.oscillator_hz, 0.0)


def forward_paths(p, frequency_hz):
    """Continuous forward gains from detector error to oscillator lead, F(f) = H(j 2 pi f) / T,
    proportional and integral paths apart.

    H(s) = [Kp Ip R / (s (1 + s tau)) (1 + s ap tp) / (1 + s tp)
            + Ki Ii / (Ci s^2) (1 + s ai ti) / (1 + s ti)] / f0
    """
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    kp, ki = tuning_gains(p, frequency_hz)
    scale = 1 / (p.oscillator_hz * p.period_s)
    proportional = kp * p.ip_a * p.r_ohm / (s * (1 + s * p.tau_s)) * scale
    integral = ki * p.ii_a / (p.ci_f * s ** 2) * scale
    return proportional, integral


def forward(p, frequency_hz):
    proportional, integral = forward_paths(p, frequency_hz)
    return proportional + integral


# ------------------------------------------------------------------------------
# Sampled open loop
# ------------------------------------------------------------------------------

def sampled_decay(z, rate, part, period):
    """E(rate) = sum over j >= 1 of exp(-(jT - d) rate) z^-j = exp(-(T - d) rate) / (z - exp(-T rate))."""
    return np.exp(-(period - part) * rate) / (z - math.exp(-period * rate))


def sampled_difference(z, first, second, part, period):
    """Sum over j >= 1 of g(jT - d) z^-j, with g(t) = (exp(-t/first) - exp(-t/second)) / (first - second).

    It equals -[E(1/first) - E(1/second)] / ((1/first - 1/second) first second).
    The divided difference of E is taken in closed form with expm1, so
    that it holds as the two time constants meet. With u the larger rate,
    w the smaller, D = u - w and c = T - d,

    [E(u) - E(w)] / D = [e^-(c+T)w (c q(-cD) - T q(-TD)) - z c e^-cw q(-cD)]
                        / ((z - e^-Tu) (z - e^-Tw)),   q(x) = expm1(x) / x
    """
    fast, slow = sorted((1 / first, 1 / second), reverse=True)
    spread = fast - slow
    rest = period - part
    near = rest * relative_expm1(-rest * spread)
    whole = period * relative_expm1(-period * spread)
    numerator = math.exp(-(rest + period) * slow) * (near - whole) - z * math.exp(-rest * slow) * near
    divided = numerator / ((z - math.exp(-period * fast)) * (z - math.exp(-period * slow)))
    return -divided / (first * second)


def open_loop_paths(p, frequency_hz):
    """L(z) = sum over k >= 1 of h(kT - D) z^-k on the unit circle z = exp(j 2 pi f T),
    proportional and integral paths apart.

    The pump charge of comparison n lands at the reference edge, and the
    comparison k cycles later sees the oscillator as it was D earlier. The
    pulse's own width moves its charge by a term of second order in the error,
    which only the cycle-by-cycle run keeps. With D = mT + d, the modified
    z-transform of each term of h(t) is

      1                 ->  1/(z-1)
      t                 ->  T z/(z-1)^2 - d/(z-1)
      exp(-t/x)         ->  E(1/x) = exp(d/x) b/(z-b),  b = exp(-T/x)
      g(t)              ->  [E(1/tp) - E(1/tau)] / (tp - tau)

    L(z) = z^-m / f0 * { Kp Ip R [1/(z-1) - E(1/tau) - tp (1 - ap) G(z)]
                         + Ki Ii / Ci [T z/(z-1)^2 - d/(z-1) - ti (1 - ai) (1/(z-1) - E(1/ti))] }
    """
    period = p.period_s
    z = np.exp(2j * math.pi * np.asarray(frequency_hz, dtype=float) * period)
    whole, part = divmod(p.loop_delay_s, period)

    step = 1 / (z - 1)
    decay = sampled_decay(z, 1 / p.tau_s, part, period)
    ramp = period * z / (z - 1) ** 2 - part / (z - 1)
    bias_p = p.kp_bias_tau_s * (1 - p.kp_fast_share) * sampled_difference(z, p.kp_bias_tau_s, p.tau_s, part, period)
    bias_i = p.ki_bias_tau_s * (1 - p.ki_fast_share) * (step - sampled_decay(z, 1 / p.ki_bias_tau_s, part, period))

    scale = z ** -whole / p.oscillator_hz
    proportional = p.kp_hz_per_v * p.ip_a * p.r_ohm * (step - decay - bias_p) * scale
    integral = p.ki_hz_per_v * p.ii_a / p.ci_f * (ramp - bias_i) * scale
    return proportional, integral


def open_loop(p, frequency_hz):
    proportional, integral = open_loop_paths(p, frequency_hz)
    return proportional + integral


# ------------------------------------------------------------------------------
# Closed-loop transfers
# ------------------------------------------------------------------------------

def oscillator_transfer(p, frequency_hz):
    """Oscillator disturbance to output, 1 - F(f) exp(-j w D) / (1 + L)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    delay = np.exp(-2j * math.pi * frequency_hz * p.loop_delay_s)
    return 1 - forward(p, frequency_hz) * delay / (1 + open_loop(p, frequency_hz))


def detector_transfer(p, frequency_hz):
    """Error added at the detector to output lead, F(f) / (1 + L)."""
    return forward(p, frequency_hz) / (1 + open_loop(p, frequency_hz))


def pump_transfers(p, frequency_hz):
    """Error added in one pump alone to output lead, F_path - F L_path / (1 + L)."""
    forward_p, forward_i = forward_paths(p, frequency_hz)
    loop_p, loop_i = open_loop_paths(p, frequency_hz)
    gain = (forward_p + forward_i) / (1 + loop_p + loop_i)
    return forward_p - gain * loop_p, forward_i - gain * loop_i


# ------------------------------------------------------------------------------
# Crossover and margin
# ------------------------------------------------------------------------------

def _phase_deg(gain):
    """Unwrapped phase in degrees, the lowest point placed at -180."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.round((phase[0] + 180) / 360)


def crossover(p):
    """Unity-gain frequency of the sampled open loop (Hz) and the phase margin there (degrees)."""
    nyquist = p.reference_hz / 2
    grid = np.geomspace(nyquist * 1e-6, nyquist, GRID_POINTS)
    magnitude = np.abs(open_loop(p, grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ModelError("the open-loop gain stays above one up to half the reference rate")
    if below[0] == 0:
        raise ModelError("the open-loop gain is under one at the lowest frequency")

    index = below[0]
    fc = optimize.brentq(lambda f: abs(open_loop(p, f)) - 1, grid[index - 1], grid[index],
                         xtol=1e-9 * grid[index], rtol=1e-12)

    # Margin read from the unwrapped phase up to fc, since np.angle folds a
    # phase past -180 degrees back to +180.
    points = np.append(grid[:index], fc)
    margin = 180 + _phase_deg(open_loop(p, points))[-1]
    return fc, margin


def bandwidth_mhz(p):
    return crossover(p)[0] / 1e6


def phase_margin_deg(p):
    return crossover(p)[1]


# ------------------------------------------------------------------------------
# Zero and pole
# ------------------------------------------------------------------------------

def zero_hz(p):
    """Zero of the dual path, Ki Ii / (2 pi (Kp Ip R Ci + Ki Ii R Cp))."""
    integral = p.ki_hz_per_v * p.ii_a
    return integral / (2 * math.pi * (p.kp_hz_per_v * p.ip_a * p.r_ohm * p.ci_f + integral * p.tau_s))


def pole_hz(p):
    return 1 / (2 * math.pi * p.tau_s)


def filter_for(p, crossover_hz=3.9e6, zero_ratio=6.0, pole_ratio=4.0, searches=200):
    """R, Cp and Ci that put the sampled crossover at crossover_hz, the zero at
    crossover_hz / zero_ratio and the pole at pole_ratio * crossover_hz."""
    pole = pole_ratio * crossover_hz
    zero = crossover_hz / zero_ratio
    integral = p.ki_hz_per_v * p.ii_a

    def network(r):
        cp = 1 / (2 * math.pi * pole * r)
        ci = (integral / (2 * math.pi * zero) - integral * r * cp) / (p.kp_hz_per_v * p.ip_a * r)
        if ci <= 0:
            raise ModelError("the zero cannot be placed that high with this pole")
        return p.replace(r_ohm=r, cp_f=cp, ci_f=ci)

    def miss(log_r):
        return math.log(crossover(network(math.exp(log_r)))[0] / crossover_hz)

    # The crossover rises with R, so the root is bracketed by widening both ends.
    r_first = 2 * math.pi * p.ratio * crossover_hz / (p.kp_hz_per_v * p.ip_a)
    low, high = math.log(r_first) - 0.5, math.log(r_first) + 0.5
    for _ in range(searches):
        try:
            if miss(low) < 0 < miss(high):
                break
        except ModelError:
            pass
        low, high = low - 0.2, high + 0.2
    else:
        raise ModelError("no resistor gives the asked crossover")
    chosen = network(math.exp(optimize.brentq(miss, low, high, xtol=1e-12)))
    return chosen.r_ohm, chosen.cp_f, chosen.ci_f


# ------------------------------------------------------------------------------
# Spread sweep
# ------------------------------------------------------------------------------

def spread(p, gain=1.3, resistance=0.05, zero=0.25, pole=0.25):
    """Worst crossover and margin over every combination of the spreads.

    gain is the ratio of the highest Ip * Kp to the lowest, centred on the
    nominal. resistance, zero and pole are relative spreads either way of
    Ip * R, the zero frequency (through Ci) and the pole frequency (through Cp).
    """
    axes = (
        (1 / math.sqrt(gain), 1.0, math.sqrt(gain)),
        (1 - resistance, 1.0, 1 + resistance),
        (1 - zero, 1.0, 1 + zero),
        (1 - pole, 1.0, 1 + pole),
    )
    cases = []
    for g, rho, z, q in itertools.product(*axes):
        case = p.replace(kp_hz_per_v=p.kp_hz_per_v * g, r_ohm=p.r_ohm * rho,
                         ci_f=p.ci_f / z, cp_f=p.cp_f / q)
        fc, margin = crossover(case)
        cases.append({"gain": g, "resistance": rho, "zero": z, "pole": q,
                      "bandwidth_mhz": fc / 1e6, "phase_margin_deg": margin})

    lowest = min(cases, key=lambda case: case["bandwidth_mhz"])
    highest = max(cases, key=lambda case: case["bandwidth_mhz"])
    poorest = min(cases, key=lambda case: case["phase_margin_deg"])
    return {
        "bandwidth_low_mhz": lowest["bandwidth_mhz"],
        "bandwidth_high_mhz": highest["bandwidth_mhz"],
        "phase_margin_low_deg": poorest["phase_margin_deg"],
        "lowest": lowest,
        "highest": highest,
        "poorest": poorest,
        "cases": cases,
    }
