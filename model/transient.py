# ------------------------------------------------------------------------------
# transient.py : cycle-by-cycle run of the sampled loop
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import optimize

from . import loop
from .parameters import ModelError

PHASE_STEP_S = 0.2e-9
FREQUENCY_STEP = 0.005
STEP_CYCLES = 250
RELOCK_STOP_S = 2e-6
RELOCK_WINDOW_S = (1e-6, 2e-6)
MAX_EVENTS_PER_CYCLE = 20


@dataclasses.dataclass
class Trace:
    """Comparisons of a run, fb minus ref by edge count, and the tuning swings."""

    edges_s: np.ndarray
    errors_s: np.ndarray
    vp_swing_v: float
    vint_swing_v: float


# ------------------------------------------------------------------------------
# Tuning surface
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Tuning:
    """The oscillator about the lock point, in Hz against v = vp - vref and u = vint - vint0:

    f = f0 + Kp v + Ki u + Kii u^2 + Kpi v u + Kpp v^2

    The loop rows take the gains at full swing; a step run may take the
    fitted surface of the oscillator, on which vint moves as far as the step
    asks, at the slope it meets there.
    """

    kp_hz_per_v:   float
    ki_hz_per_v:   float
    kii_hz_per_v2: float = 0.0
    kpi_hz_per_v2: float = 0.0
    kpp_hz_per_v2: float = 0.0

    @classmethod
    def linear(cls, p):
        return cls(kp_hz_per_v=p.kp_hz_per_v, ki_hz_per_v=p.ki_hz_per_v)

    def frequency(self, f0, v, u):
        return (f0 + self.kp_hz_per_v * v + self.ki_hz_per_v * u + self.kii_hz_per_v2 * u * u
                + self.kpi_hz_per_v2 * v * u + self.kpp_hz_per_v2 * v * v)


# ------------------------------------------------------------------------------
# Piecewise-exact state
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class State:
    """vp - vref, vint - vint0 and oscillator cycles, with the pumps' sign.

    v_slow and u_slow follow v and u through the pole of each input's bias
    node, so the varactors see ap v + (1 - ap) v_slow and ai u + (1 - ai) u_slow.
    Where they are not given they start settled, at v and u.
    """

    v: float
    u: float
    theta: float
    pump: int = 0
    v_slow: float = None
    u_slow: float = None

    def __post_init__(self):
        if self.v_slow is None:
            self.v_slow = self.v
        if self.u_slow is None:
            self.u_slow = self.u


# Terms of the form c t^n exp(-r t), held as {(n, r): c}
SERIES_TERMS = 18
# Time constants closer than this share are taken as equal in the terms
MERGED = 1e-6


def moment(power, rate, t):
    """Integral of x^power exp(-rate x) over [0, t], for power 0, 1 or 2.

    Below rate t = 0.5 it is summed as a series, where the closed forms
    lose their digits to cancellation.
    """
    y = rate * t
    if y < 0.5:
        scaled = sum((-y) ** k / (math.factorial(k) * (power + k + 1)) for k in range(SERIES_TERMS))
    elif power == 0:
        scaled = -math.expm1(-y) / y
    elif power == 1:
        scaled = (1 - math.exp(-y) * (1 + y)) / y ** 2
    else:
        scaled = (2 - math.exp(-y) * (y * y + 2 * y + 2)) / y ** 3
    return t ** (power + 1) * scaled


def added(*pairs):
    """Sum of weight * terms over the (weight, terms) pairs."""
    total = {}
    for weight, terms in pairs:
        for key, value in terms.items():
            total[key] = total.get(key, 0.0) + weight * value
    return total


def product(first, second):
    found = {}
    for (n1, r1), c1 in first.items():
        for (n2, r2), c2 in second.items():
            key = (n1 + n2, r1 + r2)
            found[key] = found.get(key, 0.0) + c1 * c2
    return found


class Interval:
    """The loop from state with the pump currents held, in closed form.

    With a = i_p R, b = v0 - a, s = i_i / Ci, tau = R Cp and the bias nodes'
    time constants tp and ti,

    v(t)      = a + b exp(-t/tau)
    u(t)      = u0 + s t
    v_slow(t) = a + (v_slow0 - a) exp(-t/tp) + b tau g(t),   g = (exp(-t/tp) - exp(-t/tau)) / (tp - tau)
    u_slow(t) = u0 + s (t - ti) + (u_slow0 - u0 + s ti) exp(-t/ti)

    The varactors see w = ap v + (1 - ap) v_slow and x = ai u + (1 - ai) u_slow,
    each a sum of terms c t^n exp(-r t), and theta advances by the integral
    of f(w, x), whose square and cross terms are again such sums.
    """

    def __init__(self, p, state, tuning=None):
        tuning = Tuning.linear(p) if tuning is None else tuning
        self.p, self.start = p, state
        tau, tp, ti = p.tau_s, p.kp_bias_tau_s, p.ki_bias_tau_s
        self.a = state.pump * p.ip_a * p.r_ohm
        self.b = state.v - self.a
        self.s = state.pump * p.ii_a / p.ci_f

        # v and v_slow
        v = {(0, 0.0): self.a, (0, 1 / tau): self.b}
        v_slow = {(0, 0.0): self.a, (0, 1 / tp): state.v_slow - self.a}
        if abs(tp - tau) > MERGED * max(tp, tau):
            share = self.b * tau / (tp - tau)
            v_slow = added((1.0, v_slow), (1.0, {(0, 1 / tp): share, (0, 1 / tau): -share}))
        else:
            v_slow = added((1.0, v_slow), (1.0, {(1, 1 / tau): self.b / tp}))
        w = added((p.kp_fast_share, v), (1 - p.kp_fast_share, v_slow))

        # u and u_slow
        u0, s = state.u, self.s
        u = {(0, 0.0): u0, (1, 0.0): s}
        u_slow = {(0, 0.0): u0 - s * ti, (1, 0.0): s, (0, 1 / ti): state.u_slow - u0 + s * ti}
        x = added((p.ki_fast_share, u), (1 - p.ki_fast_share, u_slow))

        pairs = [(p.oscillator_hz, {(0, 0.0): 1.0}), (tuning.kp_hz_per_v, w), (tuning.ki_hz_per_v, x)]
        for weight, first, second in ((tuning.kii_hz_per_v2, x, x), (tuning.kpi_hz_per_v2, w, x),
                                      (tuning.kpp_hz_per_v2, w, w)):
            if weight:
                pairs.append((weight, product(first, second)))
        self.terms = [(power, rate, value) for (power, rate), value in added(*pairs).items() if value]

    def theta(self, dt):
        return self.start.theta + sum(value * moment(power, rate, dt) for power, rate, value in self.terms)

    def at(self, dt):
        p, start = self.p, self.start
        tau, tp, ti = p.tau_s, p.kp_bias_tau_s, p.ki_bias_tau_s
        v = self.a + self.b * math.exp(-dt / tau)
        v_slow = (self.a + (start.v_slow - self.a) * math.exp(-dt / tp)
                  + self.b * tau * float(loop.exponential_difference(dt, tp, tau)))
        u = start.u + self.s * dt
        u_slow = start.u + self.s * (dt - ti) + (start.u_slow - start.u + self.s * ti) * math.exp(-dt / ti)
        return State(v=v, u=u, theta=self.theta(dt), pump=start.pump, v_slow=v_slow, u_slow=u_slow)


def advance(p, state, dt, tuning=None, drift=None, at=0.0):
    """State after dt with the pump currents held; a drift adds its own cycles from at to at + dt,
    at being the run's time."""
    found = Interval(p, state, tuning).at(dt)
    if drift is not None:
        found.theta += drift.cycles(at, at + dt)
    return found


def crossing(p, state, target, limit, tuning=None, drift=None, at=0.0):
    """Time within [0, limit] at which theta reaches target, or None."""
    if state.theta >= target:
        return 0.0
    interval = Interval(p, state, tuning)

    def theta(dt):
        return interval.theta(dt) + (drift.cycles(at, at + dt) if drift is not None else 0.0)

    if theta(limit) < target:
        return None
    return optimize.brentq(lambda dt: theta(dt) - target, 0.0, limit,
                           xtol=1e-20, rtol=4 * np.finfo(float).eps, maxiter=200)


# ------------------------------------------------------------------------------
# Event loop
# ------------------------------------------------------------------------------

def simulate(p, ref_edges, first_fb_s, v0=0.0, u0=0.0, tuning=None, drift=None):
    """Run the loop over the given reference edges.

    The run starts at the earlier of the first reference edge and the
    oscillator edge that makes the first fb edge, with vp - vref = v0 and
    vint - vint0 = u0. The oscillator phase is set so that, with the pumps
    off, the first fb edge falls at first_fb_s. The oscillator follows tuning,
    or the full-swing gains of p when it is None, plus the drift's offset at
    the run's time when one is given. Returns a Trace.

    Both pumps are on together for reset_s after the later edge, and their
    matched currents cancel, so the overlap is not stepped through.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 1 or np.any(np.diff(ref_edges) <= 0):
        raise ModelError("reference edges must rise strictly")
    ratio = p.ratio
    delay = p.loop_delay_s
    tuning = Tuning.linear(p) if tuning is None else tuning

    # Oscillator phase at the start
    start = min(ref_edges[0], first_fb_s - delay)
    state = State(v=v0, u=u0, theta=0.0)
    lead = first_fb_s - delay - start
    state.theta = -advance(p, state, lead, tuning, drift, start).theta if lead > 0 else 0.0
    time = start

    fb_edges = []
    pending = []
    next_ref = 0
    next_cycle = 0
    vp_swing = abs(v0)
    u_low = u_high = u0
    count = ref_edges.size
    budget = MAX_EVENTS_PER_CYCLE * (count + 2)

    while next_ref < count or len(fb_edges) < count:
        budget -= 1
        if budget < 0:
            raise ModelError("the run took more events than its cap")

        # next ref edge, fb edge or oscillator crossing
        events = []
        if next_ref < count:
            events.append(ref_edges[next_ref])
        if pending:
            events.append(pending[0])
        horizon = min(events) if events else time + 4 * p.period_s
        found = crossing(p, state, next_cycle * ratio, horizon - time, tuning, drift, time)
        if found is not None and time + found <= horizon:
            state = advance(p, state, found, tuning, drift, time)
            time += found
            pending.append(time + delay)
            next_cycle += 1
        else:
            state = advance(p, state, horizon - time, tuning, drift, time)
            time = horizon
            if next_ref < count and time == ref_edges[next_ref]:
                next_ref += 1
                state.pump = 0 if state.pump < 0 else 1
            elif pending and time == pending[0]:
                pending.pop(0)
                fb_edges.append(time)
                state.pump = 0 if state.pump > 0 else -1

        vp_swing = max(vp_swing, abs(state.v))
        u_low, u_high = min(u_low, state.u), max(u_high, state.u)

    errors = np.array(fb_edges[:count]) - ref_edges
    return Trace(edges_s=ref_edges, errors_s=errors, vp_swing_v=vp_swing, vint_swing_v=max(-u_low, u_high))


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def phase_step(p, step_s=PHASE_STEP_S, cycles=STEP_CYCLES, tuning=None):
    """Reference delayed by step_s from lock. Comparison 0 is the first delayed edge."""
    ref_edges = np.arange(cycles) * p.period_s + step_s
    return simulate(p, ref_edges, first_fb_s=0.0, tuning=tuning)


def frequency_step(p, step=FREQUENCY_STEP, cycles=STEP_CYCLES, tuning=None):
    """Reference frequency raised by the fraction step from lock. Comparison 0
    is the last edge at the old rate, the first to start a shorter period."""
    ref_edges = np.arange(cycles) * p.period_s / (1 + step)
    return simulate(p, ref_edges, first_fb_s=0.0, tuning=tuning)


# ------------------------------------------------------------------------------
# Standby relock
# ------------------------------------------------------------------------------

def wake(p, first_error_s, stop_s=RELOCK_STOP_S, drift=None):
    """Wake request at t = 0 after the hold has drooped by hold_droop_v.

    The divider is released at release_s, which the logic's timeline sets,
    and the first comparison is one reference period later, with the given
    error. The detector and pumps are off until then, so vp sits at vref.
    A drift (model.drift.Drift, placed by its enable time after the request)
    moves the oscillator from release on, so it also moves the first edge.
    """
    p.standby()
    period = p.period_s
    first = p.release_s + period
    count = int(math.floor((stop_s - first) / period)) + 1
    if count < 1:
        raise ModelError("the first comparison after wake falls after the end of the run")
    ref_edges = first + np.arange(count) * period
    first_fb = first + first_error_s
    if drift is not None:
        # the transistor wake counts at the settled frequency from release
        held = State(v=0.0, u=-p.hold_droop_v, theta=0.0)
        cycles = advance(p, held, first_fb - p.loop_delay_s - p.release_s).theta
        counted = crossing(p, held, cycles, 2 * period, drift=drift, at=p.release_s)
        if counted is None:
            raise ModelError("the drifting oscillator makes no first feedback edge within two periods of release")
        first_fb = p.release_s + counted + p.loop_delay_s
    return simulate(p, ref_edges, first_fb_s=first_fb, u0=-p.hold_droop_v, drift=drift)


def relock(p, window_s=RELOCK_WINDOW_S, drift=None):
    """Largest |error| (s) inside the window after the wake request, and the largest vp swing (V),
    worst of the early and late first comparisons."""
    error, swing = 0.0, 0.0
    for first_error in (p.wake_early_s, p.wake_late_s):
        trace = wake(p, first_error, stop_s=window_s[1], drift=drift)
        inside = (trace.edges_s >= window_s[0]) & (trace.edges_s <= window_s[1])
        if not np.any(inside):
            raise ModelError("no comparison falls inside the relock window")
        error = max(error, float(np.max(np.abs(trace.errors_s[inside]))))
        swing = max(swing, trace.vp_swing_v)
    return error, swing
