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
    """vp - vref, vint - vint0 and oscillator cycles, with the pumps' sign."""

    v: float
    u: float
    theta: float
    pump: int = 0


def advance(p, state, dt, tuning=None, drift=None, at=0.0):
    """State after dt with the pump currents held, in closed form.

    v(t)     = a + b exp(-t/tau),   a = i_p R,  b = v0 - a
    u(t)     = u0 + s t,            s = i_i / Ci
    theta(t) = theta0 + integral of f(v, u) over [0, t], term by term:

      int v    = a t + b tau (1 - E)                       E = exp(-t/tau)
      int u    = u0 t + s t^2 / 2
      int u^2  = u0^2 t + u0 s t^2 + s^2 t^3 / 3
      int v u  = a int u + b (u0 tau (1 - E) + s (tau^2 (1 - E) - tau t E))
      int v^2  = a^2 t + 2 a b tau (1 - E) + b^2 tau (1 - E^2) / 2

    A drift adds its own cycles from at to at + dt, at being the run's time.
    """
    tuning = Tuning.linear(p) if tuning is None else tuning
    tau = p.tau_s
    a = state.pump * p.ip_a * p.r_ohm
    b = state.v - a
    s = state.pump * p.ii_a / p.ci_f
    u0 = state.u
    decay = math.exp(-dt / tau)
    rise = -math.expm1(-dt / tau)
    int_v = a * dt + b * tau * rise
    int_u = u0 * dt + s * dt * dt / 2
    int_uu = u0 * u0 * dt + u0 * s * dt * dt + s * s * dt ** 3 / 3
    int_vu = a * int_u + b * (u0 * tau * rise + s * (tau * tau * rise - tau * dt * decay))
    int_vv = a * a * dt + 2 * a * b * tau * rise + b * b * tau * (1 - decay * decay) / 2
    theta = (state.theta + p.oscillator_hz * dt + tuning.kp_hz_per_v * int_v + tuning.ki_hz_per_v * int_u
             + tuning.kii_hz_per_v2 * int_uu + tuning.kpi_hz_per_v2 * int_vu + tuning.kpp_hz_per_v2 * int_vv)
    if drift is not None:
        theta += drift.cycles(at, at + dt)
    return State(v=a + b * decay, u=u0 + s * dt, theta=theta, pump=state.pump)


def crossing(p, state, target, limit, tuning=None, drift=None, at=0.0):
    """Time within [0, limit] at which theta reaches target, or None."""
    if state.theta >= target:
        return 0.0
    if advance(p, state, limit, tuning, drift, at).theta < target:
        return None
    return optimize.brentq(lambda dt: advance(p, state, dt, tuning, drift, at).theta - target, 0.0, limit,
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
