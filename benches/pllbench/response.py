# ------------------------------------------------------------------------------
# response.py : tuning response of the loaded oscillator in time
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math

import numpy as np
from scipy import interpolate, optimize

from . import measure, oscillator, spice

INPUTS = ("vp", "vint")

# Each input runs as a twin pair. One twin starts STEP above the point and the
# other STEP below it, each from its own operating point, and both step to
# the point at STEP_TIME. Before the step their difference is the settled
# gain, after it the share of the gain that has not yet arrived. The drift of
# the bias nodes after start-up is common to both twins and cancels.
STEP = 0.02
STEP_TIME = oscillator.SETTLE + oscillator.WINDOW

# The first ns after the step is left out, because the tank rings as it takes
# up its new swing and read 5 MHz/V high over it at tt. The tail is read in
# 1 ns slices for 14 ns more. At ff the slices scatter by about 1 MHz/V
# around a rise of 0.2 MHz/V a ns, and a tail of 7 ns put the time constant
# anywhere from 190 ns to 1.6 us with the slice width. Over 14 ns it held
# within 5 % (290 ns to 310 ns for vp).
SKIP = 1e-9
SLICE = 1e-9
STOP = STEP_TIME + 15e-9

# Bounds of the fitted time constant
TAU_LOW = 0.1e-9
TAU_HIGH = 100e-6


@dataclasses.dataclass(frozen=True)
class Response:
    """Gain of one tuning input, K(s) = settled (1 + s a tau) / (1 + s tau) with a = fast / settled."""

    fast_hz_per_v:     float
    settled_hz_per_v:  float
    tau_s:             float

    def __post_init__(self):
        for name in ("fast_hz_per_v", "settled_hz_per_v", "tau_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise measure.MeasureError(f"{name} of {value!r} is not a positive number")

    @property
    def share(self):
        return self.fast_hz_per_v / self.settled_hz_per_v

    def share_at(self, frequency_hz):
        """|K(j 2 pi f)| over the settled gain."""
        s = 2j * math.pi * frequency_hz
        return abs((1 + s * self.share * self.tau_s) / (1 + s * self.tau_s))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def twin_name(tuned, sign):
    return f"{tuned}_{'up' if sign > 0 else 'down'}"


def twin_deck(corner, code, vint, vp, tuned, sign, step=STEP, stop=STOP):
    """The loaded oscillator with one input started sign * step off the point and stepped back at STEP_TIME."""
    level = {"vp": vp, "vint": vint}[tuned]
    source = oscillator.step_source(level + sign * step, -sign * step, STEP_TIME)
    sources = {"vp_source": source} if tuned == "vp" else {"vint_source": source}
    name = twin_name(tuned, sign)
    body = oscillator.source_lines(code, vint, vp, **sources) + oscillator.stage_lines(corner)
    body += ["* start-up kick", oscillator.KICK]
    body += oscillator.control_lines(stop, f"{name}.txt", ["dd"])
    title = f"{tuned} from {level + sign * step:.4f} V to {level:.4f} V at code {code}, vint {vint:.4f} V, vp {vp:.4f} V"
    return name, spice.deck(corner, title, "\n".join(body))


def timed_run(text, folder, name):
    """spice.run, which also returns the run's own CPU seconds."""
    return spice.run_timed(text, folder, name)[1]


# ------------------------------------------------------------------------------
# Reading a twin pair
# ------------------------------------------------------------------------------

def rising_edges(times, dd):
    """Rising zero crossings, each from a cubic through the two samples either side.

    A straight line between the samples either side misplaced each edge by
    up to 1e-5 of a cycle at 50 samples a cycle, which was 10 kHz in a 1 ns
    slice and a tenth of the tail's rise over 7 ns.
    """
    times, dd = (np.asarray(each, dtype=float) for each in (times, dd))
    linear = measure.crossings(times, dd, 0.0, "rise")
    index = np.searchsorted(times, linear) - 1
    inner = (index >= 1) & (index + 2 < times.size)
    edges = linear.copy()
    for position, first in zip(np.nonzero(inner)[0], index[inner]):
        window = slice(first - 1, first + 3)
        shift = times[first]
        cubic = np.polyfit(times[window] - shift, dd[window], 3)
        roots = np.roots(cubic)
        low, high = times[first] - shift, times[first + 1] - shift
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 * (high - low) + 1e-30
                  and low <= root.real <= high]
        if len(inside) == 1:
            edges[position] = inside[0] + shift
    return edges


def cycles_at(times, dd, at):
    """Oscillator cycles counted from the first rising edge, at each time in at.

    The count is interpolated between rising edges by a cubic spline, so
    that two runs are compared over exactly the same interval. Taking each
    run's own edges left the creep of the frequency over up to half a period
    in the difference, 0.09 MHz at 0.7 MHz a ns.
    """
    edges = rising_edges(times, dd)
    at = np.asarray(at, dtype=float)
    if edges.size < 4 or at.min() < edges[0] or at.max() > edges[-1]:
        raise measure.MeasureError(f"the slices from {at.min() * 1e9:.2f} ns to {at.max() * 1e9:.2f} ns "
                                   "lie outside the run's rising edges")
    return interpolate.CubicSpline(edges, np.arange(edges.size, dtype=float))(at)


def frequency_difference(up, down, start, stop):
    """Mean frequency of up less that of down over [start, stop]."""
    ends = [cycles_at(times, dd, [start, stop]) for times, dd in (up, down)]
    return ((ends[0][1] - ends[0][0]) - (ends[1][1] - ends[1][0])) / (stop - start)


def slice_differences(up, down, step_time=STEP_TIME, skip=SKIP, width=SLICE):
    """Up run less down run, mean frequency over each slice after the step.

    up and down are (time, dd). Returns the start and stop of each slice,
    from the step, and the difference over it.
    """
    end = min(float(rising_edges(times, dd)[-1]) for times, dd in (up, down))
    count = int(math.floor((end - step_time - skip) / width + 1e-9))
    if count < 3:
        raise measure.MeasureError(f"{max(count, 0)} slices after the step, at least 3 are needed")
    bounds = step_time + skip + width * np.arange(count + 1)
    cycles = [cycles_at(times, dd, bounds) for times, dd in (up, down)]
    differences = np.diff(cycles[0] - cycles[1]) / width
    return bounds[:-1] - step_time, bounds[1:] - step_time, differences


def slice_mean(share, tau, starts, stops):
    """Mean of share exp(-t / tau) over each [start, stop]."""
    width = stops - starts
    return share * np.exp(-starts / tau) * -np.expm1(-width / tau) * tau / width


def fit_tail(starts, stops, ratios):
    """(D, tau) of the tail D exp(-t / tau) whose slice means are ratios.

    The fit is started from a straight line through the logarithm of the
    ratios where they share a sign, else from 100 ns.
    """
    starts, stops, ratios = (np.asarray(each, dtype=float) for each in (starts, stops, ratios))
    if not (starts.shape == stops.shape == ratios.shape and starts.size >= 3):
        raise measure.MeasureError("the tail needs three or more slices of equal length arrays")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops)) and np.all(np.isfinite(ratios))):
        raise measure.MeasureError("a slice of the tail is not a number")
    if np.any(stops <= starts) or np.any(starts < 0):
        raise measure.MeasureError("a slice of the tail is empty or lies before the step")

    middles = (starts + stops) / 2
    tau = 100e-9
    if np.all(ratios > 0) or np.all(ratios < 0):
        slope, _ = np.polyfit(middles, np.log(np.abs(ratios)), 1)
        if slope < 0:
            tau = min(max(-1 / slope, TAU_LOW), TAU_HIGH)
    share = float(ratios[0] / slice_mean(1.0, tau, starts[:1], stops[:1])[0])

    def residual(x):
        return slice_mean(x[0], math.exp(x[1]), starts, stops) - ratios

    found = optimize.least_squares(residual, [share, math.log(tau)],
                                   bounds=([-np.inf, math.log(TAU_LOW)], [np.inf, math.log(TAU_HIGH)]),
                                   x_scale=[0.1, 1.0], xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise measure.MeasureError(f"the tail fit did not converge: {found.message}")
    return float(found.x[0]), math.exp(found.x[1])


def pair_response(up, down, step=STEP, step_time=STEP_TIME):
    """Response of one input from its twin pair, each (time, dd)."""
    for times, dd in (up, down):
        for start, stop in ((oscillator.SETTLE, step_time), (step_time + SKIP, float(times[-1]))):
            measure.steady_amplitude(times, dd, start, stop, oscillator.AMPLITUDE_FLOOR, oscillator.AMPLITUDE_CHANGE)
    before = frequency_difference(up, down, oscillator.SETTLE, step_time)
    settled = before / (2 * step)
    if not settled > 0:
        raise measure.MeasureError(f"the twin started above the point runs {before:.4g} Hz above the one started "
                                   "below it; the twins are swapped or the gain is not positive")
    starts, stops, differences = slice_differences(up, down, step_time)
    deficit, tau = fit_tail(starts, stops, differences / (2 * step * settled))
    return Response(fast_hz_per_v=settled * (1 - deficit), settled_hz_per_v=settled, tau_s=tau)


def read_pair(folder, tuned):
    tables = [spice.table(folder / f"{twin_name(tuned, sign)}.txt", ["time", "dd"]) for sign in (1, -1)]
    return [(table["time"], table["dd"]) for table in tables]


# ------------------------------------------------------------------------------
# Both inputs
# ------------------------------------------------------------------------------

def tuning_response(corner, folder, code, vint, vp):
    """Fast gain, settled gain and time constant of vp and of vint at one point.

    Returns {"vp": Response, "vint": Response, "cpu_s": the runs' CPU seconds}.
    """
    jobs = [twin_deck(corner, code, vint, vp, tuned, sign) for tuned in INPUTS for sign in (1, -1)]
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        cpu = sum(pool.map(lambda job: timed_run(job[1], folder, job[0]), jobs))
    found = {tuned: pair_response(*read_pair(folder, tuned)) for tuned in INPUTS}
    found["cpu_s"] = cpu
    return found


def response_lines(found, at_hz=4e6):
    """The printed figures of tuning_response()."""
    lines = []
    for tuned, prefix in (("vp", "kp"), ("vint", "ki")):
        each = found[tuned]
        lines += [f"{prefix}_fast_mhz_per_v = {each.fast_hz_per_v / 1e6:.2f}",
                  f"{prefix}_settled_mhz_per_v = {each.settled_hz_per_v / 1e6:.2f}",
                  f"{prefix}_tau_ns = {each.tau_s * 1e9:.1f}",
                  f"{prefix}_share_fast = {each.share:.3f}",
                  f"{prefix}_share_{at_hz / 1e6:.0f}mhz = {each.share_at(at_hz):.3f}"]
    return lines + [f"response_cpu_s = {found['cpu_s']:.1f}"]


# ------------------------------------------------------------------------------
# Long steps
# ------------------------------------------------------------------------------

# The long runs step one input by LONG_STEP from a running oscillator and
# are read against a twin without the step, over at least three time
# constants. They check the twin pairs above and are not used by the benches.
LONG_STEP = 0.02
LONG_SLICE = 2e-9
LONG_TAIL = 20e-9
LONG_READS = (3e-9, 45e-9, 105e-9, 205e-9, 490e-9)


def long_deck(corner, code, vint, vp, tuned, stop, step=LONG_STEP):
    """The loaded oscillator with tuned stepped by step at STEP_TIME, or held where tuned is None."""
    sources = {}
    if tuned is not None:
        level = {"vp": vp, "vint": vint}[tuned]
        sources[f"{tuned}_source"] = oscillator.step_source(level, step, STEP_TIME)
    name = f"long_{tuned or 'twin'}"
    body = oscillator.source_lines(code, vint, vp, **sources) + oscillator.stage_lines(corner)
    body += ["* start-up kick", oscillator.KICK]
    body += oscillator.control_lines(stop, f"{name}.txt", ["dd"])
    title = f"{tuned or 'no input'} stepped by {step:.3f} V at code {code}, vint {vint:.4f} V, vp {vp:.4f} V"
    return name, spice.deck(corner, title, "\n".join(body))


def step_gain(stepped, twin, step, step_time=STEP_TIME, width=LONG_SLICE):
    """Slices of (start, stop) from the step and the gain in Hz/V over each, from a stepped run and its twin."""
    starts, stops, differences = slice_differences(stepped, twin, step_time, SKIP, width)
    return starts, stops, differences / step


def step_figures(starts, stops, gains, tail=LONG_TAIL):
    """(fast, settled, tau) of a long step, read without a model of its shape.

    fast is the gain over the first slice, settled the mean over the last
    tail, and tau the time at which the gain first passes 1 - 1/e of the way
    from fast to settled. At tt the step rose in two stages, so a single
    exponential fitted over the whole run matched neither.
    """
    starts, stops, gains = (np.asarray(each, dtype=float) for each in (starts, stops, gains))
    if not (starts.shape == stops.shape == gains.shape and starts.size >= 4):
        raise measure.MeasureError("the step needs four or more slices of equal length arrays")
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(starts)) and np.all(np.isfinite(stops))):
        raise measure.MeasureError("a slice of the step is not a number")
    last = stops >= stops[-1] - tail
    if np.count_nonzero(last) >= starts.size - 1:
        raise measure.MeasureError(f"the step is too short to read a tail of {tail * 1e9:.0f} ns")
    fast, settled = float(gains[0]), float(np.mean(gains[last]))
    if not (fast > 0 and settled > 0):
        raise measure.MeasureError(f"the step reads {fast:.4g} Hz/V at once and {settled:.4g} Hz/V at its end; "
                                   "the twin is swapped or the gain is not positive")
    level = settled - (settled - fast) / math.e
    middles = (starts + stops) / 2
    rising = settled > fast
    past = np.nonzero(gains >= level if rising else gains <= level)[0]
    if past.size == 0 or past[0] == 0:
        raise measure.MeasureError("the step never passes 1 - 1/e of its rise")
    index = past[0]
    share = (level - gains[index - 1]) / (gains[index] - gains[index - 1])
    tau = float(middles[index - 1] + share * (middles[index] - middles[index - 1]))
    return fast, settled, tau


def gain_at(starts, stops, gains, at):
    """Mean gain over the slice that holds at (from the step)."""
    inside = np.nonzero((np.asarray(starts) <= at) & (np.asarray(stops) >= at))[0]
    if inside.size == 0:
        raise measure.MeasureError(f"no slice holds {at * 1e9:.0f} ns after the step")
    return float(np.asarray(gains)[inside[0]])


def long_response(corner, folder, code, vint, vp, stop):
    """Each input's long step against one twin; {tuned: (Response, {read time: gain})}, and the CPU."""
    jobs = [long_deck(corner, code, vint, vp, tuned, stop) for tuned in (None,) + INPUTS]
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        cpu = sum(pool.map(lambda job: timed_run(job[1], folder, job[0]), jobs))
    tables = {name: spice.table(folder / f"{name}.txt", ["time", "dd"]) for name, _ in jobs}
    twin = (tables["long_twin"]["time"], tables["long_twin"]["dd"])
    found = {}
    for tuned in INPUTS:
        stepped = (tables[f"long_{tuned}"]["time"], tables[f"long_{tuned}"]["dd"])
        starts, stops, gains = step_gain(stepped, twin, LONG_STEP)
        fast, settled, tau = step_figures(starts, stops, gains)
        reads = {at: gain_at(starts, stops, gains, at) for at in LONG_READS if at <= stops[-1]}
        found[tuned] = (Response(fast_hz_per_v=fast, settled_hz_per_v=settled, tau_s=tau), reads)
    found["cpu_s"] = cpu
    return found
