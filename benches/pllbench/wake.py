# ------------------------------------------------------------------------------
# wake.py : transistor wake runs, hold droop and lock point
# ------------------------------------------------------------------------------

import concurrent.futures
import os
from pathlib import Path

import numpy as np

from . import measure, oscillator, spice, tencycles
from .closedloop import PERIOD

# ==============================================================================
# Constants
# ==============================================================================

# The oscillator starts from the kick at 1 ns and holds its amplitude and
# frequency from about 3 ns, so the release edge comes at 6 ns.
RELEASE = 6e-9
ARM = 1.5e-9
TAIL = 1e-9
CLOCK_PERIOD = 0.5e-9
COMPARISONS = 2

# The wake decks keep the 5 ps step ceiling of the ten-cycle decks. At tt and
# 125 C, with vint held, a 10 ps ceiling moved the first error by +21 ps and a
# 2.5 ps ceiling by -9 ps, about as trapezoidal warping of the tank frequency
# predicts. The osc runs that solve vint share that warping at their own 5 ps
# step, so the step is changed only together with theirs.

# Phase search. The first error falls one ps per ps of reference delay and
# jumps up by one 2.0 GHz period at a single phase, so the worst early and late
# errors sit on either side of that jump. Two runs half a period apart show
# which half holds it, and each further run halves the bracket.
SEARCH_START = (0.0, CLOCK_PERIOD / 2)
SEARCH_WIDTH = 16e-12
SEARCH_RUNS = 6
SLOPE_TOLERANCE = 100e-12
FIRST_ERROR_BUDGET = 300e-12

# Window ends for the droop and the wake, beside the lock point. The oscillator
# runs off 4.0 GHz there, so those wakes stop before the first comparison and
# give only the step of vint at the end of hold.
WINDOW_VINT = (0.50, 1.20)
HOLD_END_STOP = 7e-9

# vint across the end of hold, each side a mean over four oscillator
# cycles. The after window ends over 1 ns before the first pump pulse can
# start, even for a first error of -300 ps.
STEP_BEFORE = (-1.25e-9, -0.25e-9)
STEP_AFTER = (1.5e-9, 2.5e-9)

# Lock point search
PROBE_CODES = (8, 24, 40, 56)
PROBE_ROUNDS = 3
PROBE_VINT = (0.60, 1.10)

# Hold droop
HOLD_SECONDS = 50e-6
HOLD_SETTLE = 0.5e-6
HOLD_STEP = 50e-9


# ==============================================================================
# Lock point
# ==============================================================================

def code_estimate(frequencies, target=oscillator.TARGET):
    """Code where the frequency meets target, by linear interpolation between probed codes.

    Frequency falls as the code rises. A target outside the probed range gives
    the end code on its side.
    """
    if len(frequencies) < 2:
        raise measure.MeasureError("two or more probed codes are needed for an estimate")
    codes = sorted(frequencies)
    values = [frequencies[code] for code in codes]
    if not all(np.isfinite(values)):
        raise measure.MeasureError("a probed frequency is not a number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise measure.MeasureError("the frequency does not fall as the code rises")
    if target >= values[0]:
        return codes[0]
    if target <= values[-1]:
        return codes[-1]
    for (low, f_low), (high, f_high) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if f_high <= target <= f_low:
            return int(round(low + (f_low - target) * (high - low) / (f_low - f_high)))
    raise measure.MeasureError("no probed interval holds the target")


def nearest_code(frequencies, target=oscillator.TARGET):
    """The probed code nearest target, and whether its neighbours on both sides were probed."""
    if not frequencies:
        raise measure.MeasureError("no probed code")
    code = min(frequencies, key=lambda each: abs(frequencies[each] - target))
    inner = code in (oscillator.CODES[0], oscillator.CODES[-1]) or (code - 1 in frequencies and code + 1 in frequencies)
    return code, inner


def vint_for(points, target=oscillator.TARGET):
    """vint in the window where a parabola through three (vint, frequency) points meets target."""
    if len(points) != 3:
        raise measure.MeasureError("three (vint, frequency) points are needed")
    vints, values = np.array(points, dtype=float).T
    if not (np.all(np.isfinite(vints)) and np.all(np.isfinite(values))) or len(set(vints)) != 3:
        raise measure.MeasureError("the vint points must be three distinct numbers")
    curve = np.polyfit(vints, values - target, 2)
    low, high = oscillator.FIT_VINT[0], oscillator.FIT_VINT[-1]
    f_low, f_high = np.polyval(curve, low), np.polyval(curve, high)
    if f_low * f_high > 0:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz lies outside the window at this code")
    for _ in range(60):
        middle = (low + high) / 2
        value = np.polyval(curve, middle)
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def lock_point(corner, folder):
    """Code nearest 4.0 GHz at vmid and vref, then vint that puts it on 4.0 GHz."""
    folder = Path(folder)
    vp = oscillator.V_P0
    seen = {}

    def probe(codes):
        codes = sorted({min(max(code, oscillator.CODES[0]), oscillator.CODES[-1]) for code in codes} - set(seen))
        if codes:
            found, _, _ = oscillator.sweep(corner, folder, codes, [(oscillator.V_I0, vp)])
            seen.update({code: values[0] for code, values in found.items()})

    probe(PROBE_CODES)
    for _ in range(PROBE_ROUNDS):
        estimate = code_estimate(seen)
        probe([estimate - 1, estimate, estimate + 1])
        code, inner = nearest_code(seen)
        if inner:
            break
    else:
        raise measure.MeasureError(f"the search did not settle on a code in {PROBE_ROUNDS} rounds")

    found, _, _ = oscillator.sweep(corner, folder / "vint", [code], [(vint, vp) for vint in PROBE_VINT])
    points = [(oscillator.V_I0, seen[code])] + list(zip(PROBE_VINT, found[code]))
    return code, vint_for(points), seen[code]


# ==============================================================================
# Wake runs
# ==============================================================================

def wake_deck(corner, code, vint, phase, clkbuf, comparisons=COMPARISONS):
    release = RELEASE + phase
    stop = release + comparisons * PERIOD + TAIL if comparisons else release + HOLD_END_STOP
    edges = [release + index * PERIOD for index in range(comparisons + 1)]
    return tencycles.top_deck(corner, f"wake with the reference {phase * 1e12:.1f} ps late", code, vint,
                              edges, release, stop, clkbuf, arm=ARM)


def wake_figures(data, vdd, release):
    """First and second comparison errors, vp swing from release, when run rose,
    and the step of vint at the end of hold.

    run must rise on the falling reference edge after release, that is between
    half a period and one period after it.
    """
    time = data["time"]
    ref = tencycles.reference_edges(data, vdd, release)
    fb = tencycles.feedback_edges(data, release)
    errors = tencycles.comparisons(ref, fb, COMPARISONS)
    swing = vp_swing(time, data["v(vp)"], release)
    run = run_rise(data, release)
    step = hold_step(time, data["v(vint)"], release + run)
    return errors, swing, run, step


def run_rise(data, release):
    """When run rose after release, which must be on the falling reference edge after it."""
    run = measure.crossings(data["time"], data["v(run)"], float(np.max(data["v(run)"])) / 2, "rise")
    run = run[run > release]
    if run.size == 0 or not (PERIOD / 2 < run[0] - release < PERIOD):
        raise measure.MeasureError("run did not rise on the falling reference edge after release")
    return run[0] - release


def hold_step(time, vint, run, before=STEP_BEFORE, after=STEP_AFTER):
    """Mean of vint after run rose less its mean before, over the two windows about run."""
    time, vint = waveform(time, vint)
    if run + before[0] < time[0] or run + after[1] > time[-1]:
        raise measure.MeasureError("the run does not span both windows about the end of hold")
    means = [tencycles.window_mean(time, vint, run + start, run + stop) for start, stop in (before, after)]
    return means[1] - means[0]


def waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("a waveform needs two or more points and equal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the waveform is not finite or its time does not rise")
    return time, value


def vp_swing(time, vp, start):
    """Largest departure of vp from its value at start, over the rest of the run."""
    time, vp = waveform(time, vp)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("the start lies outside the run")
    origin = float(np.interp(start, time, vp))
    return float(np.max(np.abs(vp[time >= start] - origin)))


def extremes(first_errors, period=CLOCK_PERIOD):
    """Bounds on the most early and most late first error over the whole period.

    The first error falls by one ps for each ps of phase and wraps once over
    the 2.0 GHz period, so its values over the period span exactly one
    period. The most early error then lies above the latest sample less the
    period, and the most late below the earliest sample plus the period.
    Sampled errors that span a period or more cannot come from one wrap.
    """
    values = np.asarray(first_errors, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("two or more first errors are needed, each a number")
    if np.max(values) - np.min(values) >= period:
        raise measure.MeasureError(f"the first errors span {(np.max(values) - np.min(values)) * 1e12:.1f} ps, "
                                   f"a period or more")
    return float(np.max(values) - period), float(np.min(values) + period)


def wraps_between(first, second, period=CLOCK_PERIOD, tolerance=SLOPE_TOLERANCE):
    """1 if the error jumps by a period from the (phase, error) sample first to the later second, else 0.

    Without a jump the error falls by the phase step. A step that matches
    neither case means the error does not follow the phase, and raises.
    """
    (phase_a, error_a), (phase_b, error_b) = first, second
    if not phase_b > phase_a:
        raise measure.MeasureError("the second sample must lie at a later phase")
    rise = error_b - error_a + (phase_b - phase_a)
    for jumps in (0, 1):
        if abs(rise - jumps * period) <= tolerance:
            return jumps
    raise measure.MeasureError(f"the first error moved by {(error_b - error_a) * 1e12:+.1f} ps over "
                               f"{(phase_b - phase_a) * 1e12:.1f} ps of phase, neither a fall nor one wrap")


def bracket(samples, period=CLOCK_PERIOD):
    """The pair of neighbouring phases between which the error wraps, as ((phase, error), (phase, error)).

    samples maps phases in [0, period) to first errors. The first sample is
    taken again one period later, since the error repeats every period.
    Exactly one neighbouring pair around the period must wrap.
    """
    points = sorted(samples.items())
    if len(points) < 2 or not all(np.isfinite(value) for pair in points for value in pair):
        raise measure.MeasureError("two or more (phase, first error) samples are needed, each a number")
    if points[0][0] < 0 or points[-1][0] >= period:
        raise measure.MeasureError("a sampled phase lies outside one period")
    points.append((points[0][0] + period, points[0][1]))
    found = [(first, second) for first, second in zip(points, points[1:]) if wraps_between(first, second, period)]
    if len(found) != 1:
        raise measure.MeasureError(f"the first error wraps {len(found)} times over the period, not once")
    return found[0]


def verdict(samples, early, late, budget=FIRST_ERROR_BUDGET):
    """'missed' if a sampled first error lies outside the budget, 'met' if both bounds lie inside, else 'open'."""
    if any(abs(error) > budget for error in samples.values()):
        return "missed"
    if -budget <= early and late <= budget:
        return "met"
    return "open"


def search(run_phases, start=SEARCH_START, width=SEARCH_WIDTH, runs=SEARCH_RUNS, period=CLOCK_PERIOD,
           budget=FIRST_ERROR_BUDGET):
    """First errors sampled where they wrap, until the budget is decided or the bracket is width wide.

    run_phases takes a list of phases and returns their first errors. The
    two start phases run together, every later run alone at the middle of
    the bracket, and the search stops after runs runs in all. Returns the
    samples, the bracket and the verdict.
    """
    phases = list(start)
    samples = dict(zip(phases, run_phases(phases)))
    while True:
        before, after = bracket(samples, period)
        early, late = extremes(list(samples.values()), period)
        outcome = verdict(samples, early, late, budget)
        if outcome != "open" or after[0] - before[0] <= width or len(samples) >= runs:
            return samples, (before, after), outcome
        middle = ((before[0] + after[0]) / 2) % period
        if middle in samples:
            raise measure.MeasureError("the bracket cannot be halved further")
        samples[middle] = run_phases([middle])[0]


def worst(values):
    """The value of largest magnitude, the first of equals."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise measure.MeasureError("a worst needs one or more values, each a number")
    return max(values, key=abs)


def run_tops(folder, jobs):
    """Run (name, text) top-level decks side by side, each in a folder of its own."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(len(jobs), 1)) as pool:
        for future in [pool.submit(spice.run, text, folder / name, "top") for name, text in jobs]:
            future.result()


def wake_runs(corner, folder, code, vint, phases, clkbuf):
    """Wake runs at the given reference delays, side by side; returns their figures in order."""
    folder = Path(folder)
    jobs = [(run_name(vint, phase), wake_deck(corner, code, vint, phase, clkbuf)) for phase in phases]
    run_tops(folder, jobs)
    points = []
    for (name, _), phase in zip(jobs, phases):
        data = spice.table(folder / name / "top.txt", tencycles.COLUMNS)
        errors, swing, run, step = wake_figures(data, corner.vdd, RELEASE + phase)
        points.append({"vint": vint, "phase": phase, "errors": errors, "swing": swing, "run": run, "step": step})
    return points


def run_name(vint, phase):
    return f"wake_{vint * 1000:04.0f}mv_{phase * 1e12:05.1f}ps"


def hold_end_runs(corner, folder, code, vints, clkbuf, phase=0.0):
    """Short wake runs through the end of hold at each vint; returns [(vint, step)]."""
    folder = Path(folder)
    jobs = [(f"hold_end_{vint * 1000:04.0f}mv", wake_deck(corner, code, vint, phase, clkbuf, comparisons=0))
            for vint in vints]
    run_tops(folder, jobs)
    found = []
    for (name, _), vint in zip(jobs, vints):
        data = spice.table(folder / name / "top.txt", tencycles.COLUMNS)
        release = RELEASE + phase
        found.append((vint, hold_step(data["time"], data["v(vint)"], release + run_rise(data, release))))
    return found


def phase_search(corner, folder, code, vint, clkbuf):
    """The wrap search at the lock point; returns its runs' figures in phase order, and the verdict."""
    found = {}

    def run_phases(phases):
        points = wake_runs(corner, folder, code, vint, phases, clkbuf)
        found.update({point["phase"]: point for point in points})
        return [point["errors"][0] for point in points]

    _, _, outcome = search(run_phases)
    return [found[phase] for phase in sorted(found)], outcome


# ==============================================================================
# Hold droop
# ==============================================================================

def droop_deck(corner, code, vint, seconds=HOLD_SECONDS):
    """pll_top in standby from t = 0: oscillator off, divider held, hold asserted.

    The reference is held low, because the detector is disabled and its
    outputs stay low whatever the reference does, and a toggling reference
    would keep the time step at picoseconds for the whole hold.
    """
    bits = oscillator.bands(code)
    stop = HOLD_SETTLE + seconds
    body = [
        ".option method=trap noopiter",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vvcoen vco_en 0 0",
        "vrst rst 0 {vdd}",
        "varm arm 0 0",
        "vhold hold 0 {vdd}",
        "vpreset preset 0 0",
        f"rref ref 0 {tencycles.SOURCE_OHMS}",
    ]
    body += [f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)]
    body += [
        "xpll vdd 0 ref en vco_en rst arm hold preset band5 band4 band3 band2 band1 band0 "
        "clk_0 clk_90 clk_180 clk_270 fb run vp vint pll_top",
    ]
    body += [f"cload_{name} {name} 0 {oscillator.PHASE_LOAD}" for name in ("clk_0", "clk_90", "clk_180", "clk_270")]
    body += [
        f".ic v(vint)={vint:.6f} v(vp)={tencycles.VP_START}",
        tencycles.NODESET,
        ".save v(vint) v(run)",
        f".tran {HOLD_STEP / 10:.3e} {stop:.6e} 0 {HOLD_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata hold.txt v(vint) v(run)",
        ".endc",
    ]
    return spice.deck(corner, "standby hold of vint", "\n".join(body), [tencycles.TOP])


def droop(time, vint, start=HOLD_SETTLE, seconds=HOLD_SECONDS):
    """Fall of vint over seconds from start, positive when vint falls."""
    time, vint = waveform(time, vint)
    stop = start + seconds
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the hold window lies outside the run")
    return float(np.interp(start, time, vint) - np.interp(stop, time, vint))


def droop_name(vint):
    return f"hold_{vint * 1000:04.0f}mv"


def hold_droop(folder, vint):
    data = spice.table(Path(folder) / droop_name(vint) / "hold.txt", ["time", "v(vint)", "v(run)"])
    if float(np.max(data["v(run)"])) > 0.1:
        raise measure.MeasureError("run rose during the hold")
    return droop(data["time"], data["v(vint)"])
