# ------------------------------------------------------------------------------
# transient.py : cycle-by-cycle run of the sampled loop
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import optimize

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
# Piecewise-exact state
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class State:
    """vp - vref, vint - vint0 and oscillator cycles, with the pumps' sign."""

    v: float
    u: float
    theta: float
    pump: int = 0


def advance(p, state, dt):
    """State after dt with the pump currents held, in closed form.

    v(t)     = v_inf + (v0 - v_inf) exp(-t/tau),   v_inf = i_p R
    u(t)     = u0 + i_i t / Ci
    theta(t) = theta0 + (f0 + Kp v_inf + Ki u0) t + Kp (v0 - v_inf) tau (1 - exp(-t/tau))
               + Ki i_i t^2 / (2 Ci)
    """
    v_inf = state.pump * p.ip_a * p.r_ohm
    slope = state.pump * p.ii_a / p.ci_f
    decay = math.exp(-dt / p.tau_s)
    theta = (state.theta
             + (p.oscillator_hz + p.kp_hz_per_v * v_inf + p.ki_hz_per_v * state.u) * dt
             + p.kp_hz_per_v * (state.v - v_inf) * p.tau_s * (1 - decay)
             + p.ki_hz_per_v * slope * dt * dt / 2)
    return State(v=v_inf + (state.v - v_inf) * decay, u=state.u + slope * dt, theta=theta, pump=state.pump)


def crossing(p, state, target, limit):
    """Time within [0, limit] at which theta reaches target, or None."""
    if state.theta >= target:
        return 0.0
    if advance(p, state, limit).theta < target:
        return None
    return optimize.brentq(lambda dt: advance(p, state, dt).theta - target, 0.0, limit,
                           xtol=1e-20, rtol=4 * np.finfo(float).eps, maxiter=200)


# ------------------------------------------------------------------------------
# Event loop
# ------------------------------------------------------------------------------

def simulate(p, ref_edges, first_fb_s, v0=0.0, u0=0.0):
    """Run the loop over the given reference edges.

    The run starts at the earlier of the first reference edge and the
    oscillator edge that makes the first fb edge, with vp - vref = v0 and
    vint - vint0 = u0. The oscillator phase is set so that, with the pumps
    off, the first fb edge falls at first_fb_s. Returns a Trace.

    Both pumps are on together for reset_s after the later edge, and their
    matched currents cancel, so the overlap is not stepped through.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 1 or np.any(np.diff(ref_edges) <= 0):
        raise ModelError("reference edges must rise strictly")
    ratio = p.ratio
    delay = p.loop_delay_s

    # Oscillator phase at the start
    start = min(ref_edges[0], first_fb_s - delay)
    state = State(v=v0, u=u0, theta=0.0)
    lead = first_fb_s - delay - start
    state.theta = -advance(p, state, lead).theta if lead > 0 else 0.0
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
        found = crossing(p, state, next_cycle * ratio, horizon - time)
        if found is not None and time + found <= horizon:
            state = advance(p, state, found)
            time += found
            pending.append(time + delay)
            next_cycle += 1
        else:
            state = advance(p, state, horizon - time)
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

def phase_step(p, step_s=PHASE_STEP_S, cycles=STEP_CYCLES):
    """Reference delayed by step_s from lock. Comparison 0 is the first delayed edge."""
    ref_edges = np.arange(cycles) * p.period_s + step_s
    return simulate(p, ref_edges, first_fb_s=0.0)


def frequency_step(p, step=FREQUENCY_STEP, cycles=STEP_CYCLES):
    """Reference frequency raised by the fraction step from lock. Comparison 0
    is the last edge at the old rate, the first to start a shorter period."""
    ref_edges = np.arange(cycles) * p.period_s / (1 + step)
    return simulate(p, ref_edges, first_fb_s=0.0)


# ------------------------------------------------------------------------------
# Standby relock
# ------------------------------------------------------------------------------

def wake(p, first_error_s, stop_s=RELOCK_STOP_S):
    """Wake request at t = 0 after the hold has drooped by hold_droop_v.

    The request falls on a reference edge. The divider is released on the
    first reference edge after the start-up time, and the first comparison is one reference period later, with the
    given error. The detector and pumps are off until then, so vp sits at vref.
    """
    p.standby()
    period = p.period_s
    release = math.floor(p.startup_s / period + 1) * period
    first = release + period
    count = int(math.floor((stop_s - first) / period)) + 1
    ref_edges = first + np.arange(count) * period
    return simulate(p, ref_edges, first_fb_s=first + first_error_s, u0=-p.hold_droop_v)


def relock(p, window_s=RELOCK_WINDOW_S):
    """Largest |error| (s) inside the window after the wake request, and the largest vp swing (V),
    worst of the early and late first comparisons."""
    error, swing = 0.0, 0.0
    for first_error in (p.wake_early_s, p.wake_late_s):
        trace = wake(p, first_error, stop_s=window_s[1])
        inside = (trace.edges_s >= window_s[0]) & (trace.edges_s <= window_s[1])
        if not np.any(inside):
            raise ModelError("no comparison falls inside the relock window")
        error = max(error, float(np.max(np.abs(trace.errors_s[inside]))))
        swing = max(swing, trace.vp_swing_v)
    return error, swing
