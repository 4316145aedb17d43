# ------------------------------------------------------------------------------
# wake.py : transistor wake runs, hold droop and lock point
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import re
from pathlib import Path

import numpy as np

from . import loopmodel, measure, noise, oscillator, spice, tencycles
from .closedloop import PERIOD

# ==============================================================================
# Constants
# ==============================================================================

# The oscillator starts from the kick at 1 ns and holds its amplitude and
# frequency from about 3 ns. The CML divider's reset ends then, so that the
# divider divides from its reset state. With the reset ended at 0.35 ns, the
# divider's state faded while the oscillator grew, and at ff, 1.71 V and
# 125 C it began to divide only near 8 ns. At ss, 1.71 V and 125 C with high
# passives the feedback clock toggled at its rate only from about 5.5 ns, so
# a release at 7 ns failed the clock check, and the release comes at 11 ns.
# On the chip the oscillator runs for about 100 ns before release.
RELEASE = 11e-9
RESET_END = 3e-9
ARM = 1.5e-9
TAIL = 1e-9
CLOCK_PERIOD = 0.5e-9
COMPARISONS = 2

# The feedback clock must toggle at its full swing and rate through the
# last CLOCK_CHECK before release, or the first count means nothing.
FEEDBACK_CLOCK = "v(xpll.clk_fb)"
CLOCK_CHECK = 2e-9
CLOCK_SWING = 0.8
CLOCK_JITTER = 0.1

# The wake decks keep the 5 ps step ceiling of the ten-cycle decks. At tt and
# 125 C, with vint held, a 10 ps ceiling moved the first error by +21 ps and a
# 2.5 ps ceiling by -9 ps, about as trapezoidal warping of the tank frequency
# predicts. The osc runs that solve vint share that warping at their own 5 ps
# step, so the step is changed only together with theirs.

# Phase search. The first error falls one ps per ps of reference delay and
# jumps up by one 2.0 GHz period at a single phase, so the worst early and late
# errors sit on either side of that jump. Two runs half a period apart show
# which half holds it, and each further run halves the bracket. The early
# ends at tt and ff at 125 C lie within 10 ps of the budget, where a 16 ps
# bracket left both undecided after six runs (CI run of commit 2a42c2e), so
# the search goes on to a bracket of 4 ps, eight runs at most.
SEARCH_START = (0.0, CLOCK_PERIOD / 2)
SEARCH_WIDTH = 4e-12
SEARCH_RUNS = 8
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

# vint points beside vmid for the lock point's parabola
PROBE_VINT = (0.60, 1.10)

# UP and DN may differ by 3 % at most, the pumps' design limit over the
# tuning window at 1.71 V, and the model's linear pumps hold only there. The
# range is taken with the replica loop settled at each vp, as that limit is.
# The loop is slow, so through a wake's swing of vp the UP gate in fact keeps
# its level for vref, and the bench prints that narrower range beside it.
PUMP_MATCH = 0.03
PUMP_SWEEP = (-0.8, 0.8, 0.01)
PUMP_STEP = 0.05

# Hold droop
HOLD_SECONDS = 50e-6
HOLD_SETTLE = 0.5e-6
HOLD_STEP = 50e-9


# ==============================================================================
# Lock point
# ==============================================================================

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
    """The code that the logic's band search keeps at vmid and vref, then vint that puts it on 4.0 GHz.

    The search narrows a bracket of codes to two neighbours and keeps the
    nearer, an end code where 4.0 GHz lies beyond the bank, so it always
    ends. vint_for fails if 4.0 GHz lies outside the window at that code.
    """
    folder = Path(folder)
    vp = oscillator.V_P0
    code, seen = loopmodel.search_band(corner, folder, oscillator.V_I0, vp)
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
                              edges, release, stop, clkbuf, arm=ARM, reset=RESET_END, probes=[FEEDBACK_CLOCK])


COLUMNS = tencycles.COLUMNS + [FEEDBACK_CLOCK]


def wake_figures(data, vdd, release):
    """First and second comparison errors, vp's lowest and highest departures
    from release on, when run rose, and the step of vint at the end of hold.

    The feedback clock must run before release, and run must rise on the
    falling reference edge after release, between half a period and one
    period after it.
    """
    time = data["time"]
    clock_running(time, data[FEEDBACK_CLOCK], release)
    ref = tencycles.reference_edges(data, vdd, release)
    fb = tencycles.feedback_edges(data, release)
    errors = tencycles.comparisons(ref, fb, COMPARISONS)
    excursion = vp_excursion(time, data["v(vp)"], release)
    run = run_rise(data, release)
    step = hold_step(time, data["v(vint)"], release + run)
    return errors, excursion, run, step


def clock_running(time, clock, release, window=CLOCK_CHECK, period=CLOCK_PERIOD):
    """Raise unless the clock toggles at its full swing and at period through the window before release.

    The full swing is the clock's own over the rest of the run.
    """
    time, clock = waveform(time, clock)
    inside = (time >= release - window) & (time <= release)
    later = time > release
    if release - window < time[0] or not np.any(later):
        raise measure.MeasureError("the run does not span the clock check before release")
    swing = float(np.ptp(clock[inside]))
    full = float(np.ptp(clock[later]))
    if not swing >= CLOCK_SWING * full:
        raise measure.MeasureError(f"the feedback clock swings {swing:.3f} V before release against {full:.3f} V "
                                   f"after it, so the divider is not running yet")
    middle = (float(np.max(clock[later])) + float(np.min(clock[later]))) / 2
    edges = measure.crossings(time[inside], clock[inside], middle, "rise")
    spacing = np.diff(edges)
    if edges.size < window / period - 1 or np.any(np.abs(spacing - period) > CLOCK_JITTER * period):
        raise measure.MeasureError(f"the feedback clock does not toggle every {period * 1e12:.0f} ps before release")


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


def vp_excursion(time, vp, start):
    """Lowest and highest departures of vp from its value at start, over the rest of the run."""
    time, vp = waveform(time, vp)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("the start lies outside the run")
    departure = vp[time >= start] - float(np.interp(start, time, vp))
    return min(float(np.min(departure)), 0.0), max(float(np.max(departure)), 0.0)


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
        data = spice.table(folder / name / "top.txt", COLUMNS)
        errors, excursion, run, step = wake_figures(data, corner.vdd, RELEASE + phase)
        points.append({"vint": vint, "phase": phase, "errors": errors, "excursion": excursion, "run": run,
                       "step": step})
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
        data = spice.table(folder / name / "top.txt", COLUMNS)
        release = RELEASE + phase
        clock_running(data["time"], data[FEEDBACK_CLOCK], release)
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


# ==============================================================================
# Pump matching
# ==============================================================================

def pump_deck(corner):
    """The proportional pump on the bias cell, each switch alone, over out_p about vref.

    UP is read with its gate tied where the replica loop settled with out_p
    at vref, over a fine sweep, and with its gate tied where the loop
    settled at each point of a coarse one. DN has no replica.
    """
    for node in ("xp", "xi"):
        noise.require_node(corner, "cp", node)
    level = noise.VCLK_SHARE * corner.vdd
    low, high, step = PUMP_SWEEP
    count = int(round((high - low) / PUMP_STEP)) + 1
    idle = ["alter vupd dc = 0", f"alter vupbd dc = {level:.4f}", "alter vdnd dc = 0", f"alter vdnbd dc = {level:.4f}"]
    up = [f"alter vupd dc = {level:.4f}", "alter vupbd dc = 0"]
    down = ["alter vupd dc = 0", f"alter vupbd dc = {level:.4f}", f"alter vdnd dc = {level:.4f}", "alter vdnbd dc = 0"]
    untie = [f"alter rtiep = {noise.TIE_OPEN_OHMS:g}", f"alter rtiei = {noise.TIE_OPEN_OHMS:g}"]
    tie = ["alter vtiep dc = $&gatep", "alter vtiei dc = $&gatei",
           f"alter rtiep = {noise.TIE_CLOSED_OHMS}", f"alter rtiei = {noise.TIE_CLOSED_OHMS}"]
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *noise.bias_lines(),
        *noise.pump_drive_lines(corner),
        noise.instance(corner, "cp", "xcp", {"vdd": "vdd", "vss": "0", "en": "en", "up": "up", "up_b": "up_b",
                                             "dn": "dn", "dn_b": "dn_b", "ib_cp": "ib_cp",
                                             "out_p": "out_p", "out_i": "out_i"}),
        f"vop out_p 0 {noise.PUMP_OUTPUT}",
        f"voi out_i 0 {noise.PUMP_OUTPUT}",
        "vtiep tiep 0 0", f"rtiep tiep xcp.xp {noise.TIE_OPEN_OHMS:g}",
        "vtiei tiei 0 0", f"rtiei tiei xcp.xi {noise.TIE_OPEN_OHMS:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # made before the first analysis, so that they outlive its plot
        "let centre = 0", "let first = 0", "let last = 0", "let gatep = 0", "let gatei = 0",
        "let k = 0", "let out = 0", "let settled = 0",
        "op",
        "let centre = v(vref)",
        "alter vop dc = $&centre", "alter voi dc = $&centre",
        "op",
        "let gatep = v(xcp.xp)", "let gatei = v(xcp.xi)",
        "echo \"pump_vref_v = $&centre\"",
        f"let first = centre + {low}", f"let last = centre + {high}",
        *tie, *up,
        f"dc vop $&first $&last {step}",
        "wrdata pump_held.txt i(vop)",
        *down,
        f"dc vop $&first $&last {step}",
        "wrdata pump_down.txt i(vop)",
        f"while k < {count}",
        f"  let out = centre + {low} + k*{PUMP_STEP}",
        "  alter vop dc = $&out", "  alter voi dc = $&out",
        *[f"  {line}" for line in untie + idle],
        "  op",
        "  let gatep = v(xcp.xp)", "  let gatei = v(xcp.xi)",
        *[f"  {line}" for line in tie + up],
        "  op",
        "  let settled = i(vop)",
        "  echo \"pump_settled $&out $&settled\"",
        "  let k = k + 1",
        "end",
        ".endc",
    ]
    return spice.deck(corner, "proportional pump matching over vp", "\n".join(body))


SETTLED = re.compile(r"^pump_settled\s+(\S+)\s+(\S+)\s*$", re.M)


def pump_currents(folder, log):
    """Of a finished pump run: vp less vref with UP held at its gate for vref and DN, over the
    fine sweep, and vp less vref with UP settled there and DN, over the coarse one (A, sourced or sunk)."""
    folder = Path(folder)
    centre = spice.measures(log, ["pump_vref_v"])["pump_vref_v"]
    held = spice.table(folder / "pump_held.txt", ["v-sweep", "i(vop)"])
    down = spice.table(folder / "pump_down.txt", ["v-sweep", "i(vop)"])
    out, sink = waveform(down["v-sweep"], -down["i(vop)"])
    if held["v-sweep"].shape != out.shape or not np.allclose(held["v-sweep"], out):
        raise measure.MeasureError("the UP and DN sweeps do not share their points")
    rows = np.array([[float(value) for value in match] for match in SETTLED.findall(log)])
    expected = int(round((PUMP_SWEEP[1] - PUMP_SWEEP[0]) / PUMP_STEP)) + 1
    if len(rows) != expected:
        raise measure.MeasureError(f"the pump run gave {len(rows)} settled points, not {expected}")
    points, settled = rows.T
    if points[0] < out[0] - 1e-4 or points[-1] > out[-1] + 1e-4:
        raise measure.MeasureError("the settled points lie outside the sweep")
    return ((out - centre, held["i(vop)"], sink),
            (points - centre, settled, np.interp(np.clip(points, out[0], out[-1]), out, sink)))


def matched_range(offsets, up, dn, limit=PUMP_MATCH):
    """Lowest and highest vp less vref, about vref, over which UP and DN differ by at most limit.

    The mismatch is taken against the mean of the two currents and
    interpolated linearly where it crosses the limit. A range that reaches
    an end of the sweep stops there.
    """
    offsets, up = waveform(offsets, up)
    _, dn = waveform(offsets, dn)
    if not (offsets[0] < 0 < offsets[-1]):
        raise measure.MeasureError("the sweep does not hold vref")
    zero = int(np.argmin(np.abs(offsets)))
    if not (up[zero] > 0 and dn[zero] > 0):
        raise measure.MeasureError("a pump current is not positive at vref")
    # where either pump has stopped, the two cannot match
    conducting = (up > 0) & (dn > 0)
    mismatch = np.abs(up - dn) / np.where(conducting, (up + dn) / 2, 1.0)
    excess = np.where(conducting, mismatch - limit, 1.0)
    if excess[zero] > 0:
        raise measure.MeasureError(f"UP and DN differ by {(excess[zero] + limit) * 100:.1f} % at vref, "
                                   f"more than {limit * 100:.0f} %")
    ends = []
    for direction in (-1, 1):
        index = zero
        while 0 <= index + direction < offsets.size and excess[index + direction] <= 0:
            index += direction
        beyond = index + direction
        if not 0 <= beyond < offsets.size:
            ends.append(float(offsets[index]))
            continue
        share = excess[index] / (excess[index] - excess[beyond])
        ends.append(float(offsets[index] + share * (offsets[beyond] - offsets[index])))
    return ends[0], ends[1]


def inside_match(name, low, high, matched):
    """Raise unless vp's departures low and high (V) lie in the matched range."""
    if low < matched[0] or high > matched[1]:
        raise measure.MeasureError(
            f"the {name} vp swing, {low * 1e3:+.0f} mV to {high * 1e3:+.0f} mV about vref, leaves the pumps' "
            f"matched range of {matched[0] * 1e3:+.0f} mV to {matched[1] * 1e3:+.0f} mV, where UP and DN "
            f"differ by more than {PUMP_MATCH * 100:.0f} %")
