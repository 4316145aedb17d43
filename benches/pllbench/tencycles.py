# ------------------------------------------------------------------------------
# tencycles.py : ten reference cycles of the loop on transistors
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np

import model

from . import measure, oscillator, spice
from .closedloop import EDGE, FIRST_EDGE, PERIOD, RATIO, SOURCE_OHMS

TOP = Path(__file__).resolve().parents[2] / "circuits" / "pll_top.sp"
LANE_LOAD = "100f"
KICK = 1e-9
RESET_END = 0.35e-9
WARM = 8e-9
STEP = 5e-12

# The logic launches arm from its clock, one reference edge ahead of the
# release, through the output resistance of a small flop.
ARM_DELAY = 1e-9
ARM_OHMS = 1000

# Release on the second reference edge, at 10 ns. The oscillator holds its
# swing and frequency from about 4 ns, and the start error is read over the
# eight cycles from WARM. A release at 18 ns gave the same count and signs,
# and power within 0.005 mW, at tt and ss. The probe stops 1 ns after its
# comparison, past a first feedback edge that lay within 160 ps of it at
# every corner.
RELEASE_EDGE = 1
TEN_CYCLES = 10
PROBE_TAIL = 1e-9

# The count and sign runs start 100 ps late and 100 ps early. Part of every
# first correction does not follow the error's sign, so a smaller start does
# not show the sign: from 30 ps the early run raised vp by 3.9 mV at ss,
# against 55.9 mV for the late run, and its vint step went the wrong way or
# stayed under VINT_FLOOR at ss, ff and ss_cold.
START_ERROR = 100e-12

# A 100 ps start is not small-signal (the first vp steps of the late and
# early runs differ by 38 % at tt), so the loop is compared with the model
# on runs 30 ps late and 30 ps early. They run twenty cycles, past the
# undershoot near cycle 17 that the oscillator's slow tuning response makes.
SMALL_START = 30e-12
SMALL_START_CYCLES = 20

# A run of no cycles is read for its first correction alone, and stops
# SIGN_TAIL after the later edge of its first comparison, 0.5 ns past the
# end of the step's later window.
SIGN_ONLY = 0
SIGN_TAIL = 2.5e-9

# Runs by name, each (start error, cycles counted): the ten cycles that count
# with the early run read for its sign alone, since one counted run gives the
# count and a second ten-cycle run cost 630 CPU-s to 890 CPU-s a corner (CI
# run of commit 72122ce); the sign runs with the small-start pair; and the
# small-start pair alone.
COUNT_AND_SIGN = {"late": (START_ERROR, TEN_CYCLES), "early": (-START_ERROR, SIGN_ONLY)}
SIGN_AND_SMALL_START = {"small_late": (SMALL_START, SMALL_START_CYCLES),
                        "small_early": (-SMALL_START, SMALL_START_CYCLES),
                        "late": (START_ERROR, SIGN_ONLY), "early": (-START_ERROR, SIGN_ONLY)}
SMALL_START_ALONE = {"late": (SMALL_START, SMALL_START_CYCLES), "early": (-SMALL_START, SMALL_START_CYCLES)}

# The oscillator in pll_top runs several MHz from the loaded oscillator of
# the fit (6.7 MHz at tt, 10.1 MHz at ff), so vint is corrected on this deck
# itself. Two probes that stop at release, at the fit's vint and 40 mV
# toward vmid, give the deck's own slope, and a Newton step moves vint. A
# full probe at the new vint reads the error again and the natural first
# comparison. A further step is taken only past START_AIM, and the bench
# fails past START_LIMIT. At tt the deck's slope was 121 MHz/V to 131 MHz/V
# where the fit's local Ki was 82 MHz/V, so the fit's Ki is not used.
START_LIMIT = 5e6
START_AIM = 1e6
CORRECTIONS = 2
SLOPE_STEP = 0.04

# The closed runs stop 1 ns after the reference period that follows the last
# comparison. The fb edge that ends the last count came at most 351 ps after
# that period at any corner in the runs of ten cycles, and no figure reads
# past it.
CLOSED_TAIL = 1e-9

# The first comparison of a 100 ps start error moved vp by 33 mV to 114 mV
# and vint by 0.9 mV to 3.4 mV over the four corners (CI run of commit
# 72122ce, read from 0.5 ns after the later edge). Both nodes carry an
# oscillator ripple of about 50 mV and 4 mV through the varactors, so each
# side of the step is a mean over 1 ns, four oscillator cycles. Less than
# these floors is taken as no correction.
VP_FLOOR = 10e-3
VINT_FLOOR = 1e-3
# The step is read once the pumps' charge has landed. In the early run at ss
# vp had not moved 0.34 ns after the fb edge, and vint fell by 0.46 mV, then
# 0.24 mV, then 0.02 mV over the quarter ns from 0.5 ns after the later edge,
# so a window from 0.5 ns read -0.892 mV of a -1.055 mV step. In the window
# from 1.0 ns the quarter-ns means of vint lie within 0.05 mV of each other in
# both runs at ss (CI run of commit 72122ce).
STEP_BEFORE = 0.2e-9
STEP_AFTER = 1.0e-9
STEP_AVERAGE = 1.0e-9


# ==============================================================================
# Deck
# ==============================================================================

def top_deck(corner, title, code, vint, edges, release, stop, clkbuf, hold=False, arm=None, reset=RESET_END, probes=()):
    """pll_top with a running oscillator, armed one reference edge before release.

    edges are the rising reference edges. hold keeps the detector off and vint
    isolated for the whole run, which makes the open-loop probe. reset is the
    end of the divider's reset, and probes are further nodes written after
    COLUMNS.
    """
    arm = release - PERIOD + ARM_DELAY if arm is None else arm
    bits = oscillator.bands(code)
    # The first Newton step from zero puts tens of kV on a varactor's internal
    # node, where the kit model's log(cosh()) overflows. Gmin stepping avoids
    # that step. With vp free on the filter, gmin stepping itself overflowed
    # in some runs, so vp is held at vref's nominal value for the operating
    # point only. The first timepoints of the running oscillator can need more
    # than ngspice's ten Newton iterations, and a step cut there fell to the
    # floor at a varactor's internal node. With KLU that still happened on 7
    # to 10 of the 37 top-level decks of the CI run under every start tried
    # (pivot threshold, first step, nodesets of the whole operating point,
    # source stepping, op by transient), and on none with the sparse solver,
    # so these decks keep it.
    body = [
        ".option method=trap trtol=1 noopiter itl4=200",
        "vdd vdd 0 {vdd}",
        "vlane lane 0 {vdd}",
        "ven en 0 {vdd}",
        "vvcoen vco_en 0 {vdd}",
        f"vrst rst 0 pwl(0 {{vdd}} {reset - EDGE:.6e} {{vdd}} {reset:.6e} 0)",
        f"varmsrc armsrc 0 pwl(0 0 {arm:.6e} 0 {arm + EDGE:.6e} {{vdd}})",
        f"rarm armsrc arm {ARM_OHMS}",
        f"vhold hold 0 {'{vdd}' if hold else '0'}",
        "vpreset preset 0 0",
        f"vrefsrc refsrc 0 {reference_wave(edges, stop)}",
        f"rref refsrc ref {SOURCE_OHMS}",
    ]
    body += [f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)]
    body += [
        "xpll vdd 0 ref en vco_en rst arm hold preset band5 band4 band3 band2 band1 band0 "
        "clk_0 clk_90 clk_180 clk_270 fb run vp vint pll_top",
        f"ikick xpll.d_p xpll.d_n pulse(0 200u {KICK:.3e} 20p 20p 200p 1)",
    ]
    for phase in ("clk_0", "clk_90", "clk_180", "clk_270"):
        body += [f"xload_{phase} {phase} 0 0 lane lane out_{phase} sky130_fd_sc_hd__clkbuf_16",
                 f"cwire_{phase} {phase} 0 {LANE_LOAD}"]
    body += [
        f".ic v(vint)={vint:.6f} v(vp)={VP_START}",
        NODESET,
        " ".join([".save v(ref) v(fb) v(run) v(vp) v(vint) v(xpll.d_p) v(xpll.d_n) i(vdd)", *probes]),
        f".tran {STEP} {stop:.6e} 0 {STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage tranpoints traniter trantime",
        "let dd = v(xpll.d_p) - v(xpll.d_n)",
        " ".join(["wrdata top.txt v(ref) v(fb) v(run) v(vp) v(vint) dd i(vdd)", *probes]),
        ".endc",
    ]
    return spice.deck(corner, title, "\n".join(body), [TOP, clkbuf])


def reference_wave(edges, stop, high="{vdd}"):
    """A CMOS reference rising at each edge with 50 ps edges, half a period high, cut at stop."""
    points = [(0.0, "0")]
    for edge in sorted(edges):
        for time, level in ((edge, "0"), (edge + EDGE, high), (edge + PERIOD / 2, high), (edge + PERIOD / 2 + EDGE, "0")):
            if time >= stop:
                break
            if time <= points[-1][0]:
                raise measure.MeasureError("reference edges closer than a pulse")
            points.append((time, level))
    points.append((stop, points[-1][1]))
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


VP_START = 0.9
NODESET = ".nodeset v(xpll.vref)=0.9 v(xpll.vgate)=0.85"

COLUMNS = ["time", "v(ref)", "v(fb)", "v(run)", "v(vp)", "v(vint)", "dd", "i(vdd)"]


def run_top(text, folder):
    spice.run(text, folder, "top")
    return spice.table(Path(folder) / "top.txt", COLUMNS)


def clkbuf_file(folder, pdk_root):
    """The kit's clkbuf_16 alone, cut from its cell library so the deck stays small."""
    source = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    start = source.index(".subckt sky130_fd_sc_hd__clkbuf_16 ")
    stop = source.index(".ends", start) + len(".ends")
    path = Path(folder) / "clkbuf_16.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cut from the kit's sky130_fd_sc_hd spice library\n" + source[start:stop] + "\n")
    return path


# ==============================================================================
# Measures
# ==============================================================================

def average(time, value):
    """Time average of a waveform on a non-uniform time step."""
    if time.size < 2 or time[-1] <= time[0]:
        raise measure.MeasureError("the averaging window is empty")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def feedback_edges(data, release):
    """Rising fb edges from half a period after release on, at half of fb's swing."""
    fb = measure.crossings(data["time"], data["v(fb)"], float(np.max(data["v(fb)"])) / 2, "rise")
    return fb[fb > release + PERIOD / 2]


def reference_edges(data, vdd, release):
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    return ref[ref > release + PERIOD / 2]


def comparisons(ref, fb, count):
    """fb minus ref for the first count reference edges after release, in order.

    Every one of those edges must have its own feedback edge within half a
    period, otherwise the edges are paired wrongly and the run fails.
    """
    if len(ref) < count:
        raise measure.MeasureError(f"{len(ref)} reference edges after release, {count} needed")
    times, errors = measure.phase_errors(ref[:count], fb, PERIOD)
    if len(times) != count:
        raise measure.MeasureError(f"only {len(times)} of {count} reference edges have a feedback edge")
    return errors


def divide_ratio(oscillator_edges, fb):
    """Oscillator cycles in each feedback cycle, and the count furthest from RATIO."""
    if len(fb) < 2:
        raise measure.MeasureError(f"{len(fb)} feedback edges, two or more needed for a count")
    counts = [measure.cycles_between(oscillator_edges, first, second) for first, second in zip(fb[:-1], fb[1:])]
    return max(counts, key=lambda count: abs(count - RATIO)), counts


def counted_ratio(oscillator_edges, fb, count=TEN_CYCLES):
    """divide_ratio over the first count feedback cycles, which must all be in the run."""
    if len(fb) < count + 1:
        raise measure.MeasureError(f"{len(fb)} feedback edges after release, {count + 1} needed for {count} counts")
    return divide_ratio(oscillator_edges, fb[:count + 1])


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform from start to stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return average(grid, np.interp(grid, time, values))


def correction(time, vp, vint, ref_edge, fb_edge, floors=(VP_FLOOR, VINT_FLOOR)):
    """+1 when vp and vint both step the way that the first comparison asks, else -1.

    A late feedback edge asks for a faster oscillator, so both tuning nodes
    must rise across the comparison, and an early one asks for both to fall.
    The late case thus tests both UP pumps and the early case both DN pumps.
    Returns the sign and the steps of vp and vint.
    """
    time = np.asarray(time, dtype=float)
    error = fb_edge - ref_edge
    if not (np.isfinite(ref_edge) and np.isfinite(fb_edge)) or error == 0:
        raise measure.MeasureError("the first comparison has no error, so no correction is owed")
    before = (min(ref_edge, fb_edge) - STEP_BEFORE - STEP_AVERAGE, min(ref_edge, fb_edge) - STEP_BEFORE)
    after = (max(ref_edge, fb_edge) + STEP_AFTER, max(ref_edge, fb_edge) + STEP_AFTER + STEP_AVERAGE)
    if time.size < 2 or before[0] < time[0] or after[1] > time[-1]:
        raise measure.MeasureError("the run does not span the first comparison")
    steps = []
    for values in (vp, vint):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise measure.MeasureError("a tuning node's samples do not match the time axis, or one is not a number")
        steps.append(window_mean(time, values, *after) - window_mean(time, values, *before))
    wanted = 1 if error > 0 else -1
    sign = 1 if all(step * wanted >= floor for step, floor in zip(steps, floors)) else -1
    return sign, steps


# ==============================================================================
# Start in lock
# ==============================================================================

def corrected_vint(vint, error, ki):
    """vint less one Newton step, the start error over the local Ki."""
    if not (math.isfinite(vint) and math.isfinite(error)):
        raise measure.MeasureError("the start error or vint is not a number")
    if not (math.isfinite(ki) and ki > 0):
        raise measure.MeasureError(f"Ki of {ki!r} Hz/V gives no correction")
    return vint - error / ki


def slope(points):
    """The deck's own Ki, from two (vint, start error) points."""
    (first_vint, first_error), (second_vint, second_error) = points
    if first_vint == second_vint:
        raise measure.MeasureError("two probes at one vint give no slope")
    return (second_error - first_error) / (second_vint - first_vint)


def start_error(data, release):
    """The oscillator's frequency less the target over the cycles from WARM to release."""
    return measure.frequency(data["time"], data["dd"], 0.0, start=WARM, stop=release) - oscillator.TARGET


def check_start(error, limit=START_LIMIT):
    """Raise when the ten cycles began further than limit from the target frequency."""
    if not math.isfinite(error):
        raise measure.MeasureError("the start error is not a number")
    if abs(error) > limit:
        raise measure.MeasureError(f"the ten cycles began {error / 1e6:+.3f} MHz off, "
                                   f"past the {limit / 1e6:.0f} MHz allowed")
    return error


def checked_plan(plan):
    """A plan of runs with a late and an early run, each counted over ten cycles or more, or not at all."""
    if "late" not in plan or "early" not in plan:
        raise measure.MeasureError("the correction sign needs a late and an early run")
    for name, (error, cycles) in plan.items():
        if not (math.isfinite(error) and error != 0):
            raise measure.MeasureError(f"the {name} run has no start error")
        if cycles != SIGN_ONLY and cycles < TEN_CYCLES:
            raise measure.MeasureError(f"the {name} run counts {cycles} cycles, fewer than {TEN_CYCLES}")
    for name in ("late", "early"):
        if (plan[name][0] > 0) != (name == "late"):
            raise measure.MeasureError(f"the {name} run starts the wrong way")
    if not any(cycles for _, cycles in plan.values()):
        raise measure.MeasureError("no run counts the cycles")
    return dict(plan)


class Runs:
    """The transistor cycles of one corner, in the order that the loop bench schedules them."""

    def __init__(self, corner, folder, code, vint, plan=COUNT_AND_SIGN):
        self.plan = checked_plan(plan)
        self.corner, self.folder, self.code = corner, Path(folder), code
        self.fit_vint = float(vint)
        self.release = FIRST_EDGE + RELEASE_EDGE * PERIOD
        self.clkbuf = clkbuf_file(self.folder, os.environ["PDK_ROOT"])
        self.vint = self.natural = None
        self.probes = []

    def edges(self, shift, cycles=SIGN_ONLY):
        before = [FIRST_EDGE + index * PERIOD for index in range(RELEASE_EDGE + 1)]
        return before + [self.release + shift + index * PERIOD for index in range(1, cycles + 3)]

    def stop(self, name):
        """The end of a closed run: past the fb edge that ends its last count, or past its first correction."""
        cycles = self.plan[name][1]
        if cycles:
            return self.release + (cycles + 1) * PERIOD + CLOSED_TAIL
        return self.release + PERIOD + max(self.cases()[name], self.natural) + SIGN_TAIL

    def first_points(self):
        """The fit's vint and a second point SLOPE_STEP toward vmid, for the deck's own slope."""
        step = SLOPE_STEP if self.fit_vint <= oscillator.V_I0 else -SLOPE_STEP
        return [self.fit_vint, self.fit_vint + step]

    def probe(self, vint, full, number):
        """Open-loop run at vint; the start error, and the natural first comparison when full."""
        stop = self.release + PERIOD + PROBE_TAIL if full else self.release
        text = top_deck(self.corner, f"ten cycles, open-loop probe {number}", self.code, vint, self.edges(0.0),
                        self.release, stop, self.clkbuf, hold=True)
        data = run_top(text, self.folder / f"probe_{number}")
        error = start_error(data, self.release)
        if not full:
            return error, None
        first = feedback_edges(data, self.release)
        if first.size == 0:
            raise measure.MeasureError("no feedback edge one period after release")
        natural = float(comparisons(reference_edges(data, self.corner.vdd, self.release), first, 1)[0])
        return error, natural

    def tune(self, first):
        """From the (vint, error) of the short probes, step vint until a full probe is within START_AIM."""
        self.probes = list(first)
        error = natural = None
        for _ in range(CORRECTIONS):
            nearest = sorted(self.probes, key=lambda point: abs(point[1]))
            vint, error = nearest[0]
            if abs(error) > START_AIM:
                vint = corrected_vint(vint, error, slope(nearest[:2]))
            error, natural = self.probe(vint, True, len(self.probes))
            self.probes.append((vint, error))
            if abs(error) <= START_AIM:
                break
        self.vint, self.natural = vint, natural
        return vint

    def cases(self):
        """The reference shift of each run, which puts its first comparison at its start error."""
        if self.natural is None:
            raise measure.MeasureError("the closed runs need the natural first comparison of a full probe")
        return {name: self.natural - error for name, (error, _) in self.plan.items()}

    def closed(self, name):
        """One closed run of the plan at the tuned vint."""
        if self.vint is None:
            raise measure.MeasureError("the closed runs need a tuned vint")
        text = top_deck(self.corner, f"transistor cycles, {name}", self.code, self.vint,
                        self.edges(self.cases()[name], self.plan[name][1]), self.release, self.stop(name),
                        self.clkbuf)
        return run_top(text, self.folder / name)

    def figures(self, closed):
        """The report's dictionary from the closed runs."""
        if set(closed) != set(self.plan):
            raise measure.MeasureError("the closed runs are not those of the plan")
        found = {"natural": self.natural, "vint": self.vint, "probes": list(self.probes), "plan": dict(self.plan)}
        for name, data in closed.items():
            found[name] = case_figures(data, self.corner.vdd, self.release, self.plan[name][1])
        return found


def case_figures(data, vdd, release, cycles=TEN_CYCLES):
    """First correction and start error of one closed run, and where it counts cycles, its
    comparisons, counts and the power over its first ten cycles."""
    ref = reference_edges(data, vdd, release)
    fb = feedback_edges(data, release)
    errors = comparisons(ref, fb, max(cycles, 1))
    sign, steps = correction(data["time"], data["v(vp)"], data["v(vint)"], ref[0], ref[0] + errors[0])
    found = {"errors": errors, "sign": sign, "steps": steps, "start": start_error(data, release), "data": data}
    if cycles == SIGN_ONLY:
        return found
    oscillator_edges = measure.crossings(data["time"], data["dd"], 0.0, "rise")
    ratio, counts = counted_ratio(oscillator_edges, fb, cycles)
    window = (data["time"] >= ref[0]) & (data["time"] <= ref[TEN_CYCLES - 1])
    power = -average(data["time"][window], data["i(vdd)"][window]) * vdd
    found.update(ratio=ratio, counts=counts, power=power)
    return found


# ==============================================================================
# Small start against the model
# ==============================================================================

# The late and early runs drift together while the oscillator's bias nodes
# settle after its start, so half their difference is the loop's own
# response. Its first value must lie within START_TOLERANCE of the set start,
# otherwise the runs were swapped or their reference was misplaced.
START_TOLERANCE = 0.1


def _errors(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"the {name} errors hold a value that is not a number") from None
    if values.ndim != 1 or values.size < 2:
        raise measure.MeasureError(f"the {name} errors need two cycles or more")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"the {name} errors hold a value that is not a number")
    return values


def half_difference(late, early, start=SMALL_START, tolerance=START_TOLERANCE):
    """Half of late less early, cycle by cycle, starting near +start."""
    late, early = _errors(late, "late"), _errors(early, "early")
    if late.size != early.size:
        raise measure.MeasureError(f"the late run holds {late.size} cycles and the early run {early.size}")
    found = (late - early) / 2
    if abs(found[0] - start) > tolerance * start:
        raise measure.MeasureError(f"the runs start {found[0] * 1e12:+.2f} ps apart by half, "
                                   f"not {start * 1e12:.1f} ps")
    return found


def model_half_difference(p, start, count, tuning=None):
    """The model's half difference of the late and early runs from the same start, in lock."""
    if not (math.isfinite(start) and start > 0):
        raise measure.MeasureError(f"a start of {start!r} s gives no late and early run")
    ref = np.arange(count) * p.period_s
    late = model.simulate(p, ref, first_fb_s=start, tuning=tuning).errors_s
    early = model.simulate(p, ref, first_fb_s=-start, tuning=tuning).errors_s
    return (late - early) / 2


def start_error_pct(predicted, measured):
    """Largest |predicted - measured| in percent of the measured start, and the cycle where it lies."""
    predicted, measured = _errors(predicted, "model"), _errors(measured, "transistor")
    if predicted.size != measured.size:
        raise measure.MeasureError(f"the model holds {predicted.size} cycles and the transistors {measured.size}")
    if measured[0] == 0:
        raise measure.MeasureError("the transistor runs start with no error")
    difference = np.abs(predicted - measured)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(measured[0]) * 100), worst


def small_start(p, found, tuning=None, pair=("small_late", "small_early")):
    """The transistors' half difference, the model's from the same start, and their largest difference."""
    late, early = pair
    measured = half_difference(found[late]["errors"], found[early]["errors"])
    predicted = model_half_difference(p, float(measured[0]), measured.size, tuning)
    pct, worst = start_error_pct(predicted, measured)
    return {"measured": measured, "predicted": predicted, "pct": pct, "worst": worst}


# The loop gain that the transistor cycles show, as one factor on Kp and Ki
# together: the one of a fixed grid whose model cycles lie nearest the
# transistors' in the least-squares sense. A factor at either end of the
# grid is no fit.
GAIN_SCALES = np.round(np.arange(0.70, 1.5001, 0.005), 3)


def scaled_gains(p, tuning, scale):
    """p and tuning with Kp, Ki and every term of the tuning scaled by scale."""
    if tuning is None:
        tuning = model.Tuning.linear(p)
    return (p.replace(kp_hz_per_v=p.kp_hz_per_v * scale, ki_hz_per_v=p.ki_hz_per_v * scale),
            model.Tuning(kp_hz_per_v=tuning.kp_hz_per_v * scale, ki_hz_per_v=tuning.ki_hz_per_v * scale,
                         kii_hz_per_v2=tuning.kii_hz_per_v2 * scale, kpi_hz_per_v2=tuning.kpi_hz_per_v2 * scale,
                         kpp_hz_per_v2=tuning.kpp_hz_per_v2 * scale))


def fitted_gain(p, measured, tuning=None, scales=GAIN_SCALES):
    """(factor, largest difference in % of the start) of the gain factor that fits the transistor cycles."""
    measured = _errors(measured, "transistor")
    scales = np.asarray(scales, dtype=float)
    predicted = []
    for scale in scales:
        q, t = scaled_gains(p, tuning, scale)
        predicted.append(model_half_difference(q, float(measured[0]), measured.size, t))
    best = int(np.argmin([np.sum((each - measured) ** 2) for each in predicted]))
    if best in (0, scales.size - 1):
        raise measure.MeasureError(f"the fitted gain factor lies at the end of the grid ({scales[best]:.3f})")
    pct, _ = start_error_pct(predicted[best], measured)
    return float(scales[best]), pct


def small_start_lines(compared):
    """Each cycle of the comparison as a note, then its figures."""
    measured, predicted = compared["measured"], compared["predicted"]
    lines = [f"small start cycle {index}: half difference {value * 1e12:+.2f} ps, model {model_value * 1e12:+.2f} ps"
             for index, (value, model_value) in enumerate(zip(measured, predicted))]
    lines += [
        f"small_start_ps = {measured[0] * 1e12:.2f}",
        f"small_start_cycles = {measured.size}",
        f"small_start_undershoot_ps = {np.min(measured) * 1e12:.2f}",
        f"small_start_undershoot_cycle = {int(np.argmin(measured))}",
        f"small_start_model_undershoot_ps = {np.min(predicted) * 1e12:.2f}",
        f"small_start_model_undershoot_cycle = {int(np.argmin(predicted))}",
        f"small_start_worst_cycle = {compared['worst']}",
        f"small_start_error_pct = {compared['pct']:.2f}",
    ]
    return lines


# ==============================================================================
# Report
# ==============================================================================

def worst_start(found):
    """The start error of the closed run furthest from zero."""
    return max((found[name]["start"] for name in found["plan"]), key=abs)


def report(found):
    """The figures of the transistor cycles as name = value lines, and the cycle errors as notes.

    The count is the worst of the runs that count cycles, the sign needs both
    the late and the early run, and the power is that of the first run counted.
    """
    counted = [name for name, (_, cycles) in found["plan"].items() if cycles != SIGN_ONLY]
    ratio = max((found[name]["ratio"] for name in counted), key=lambda count: abs(count - RATIO))
    start = worst_start(found)
    lines = [f"probe {index} vint {vint:.4f} V, start error mhz {error / 1e6:+.3f}"
             for index, (vint, error) in enumerate(found["probes"])]
    lines += [
        f"fit_start_error_mhz = {found['probes'][0][1] / 1e6:+.3f}",
        f"start_vint_v = {found['vint']:.4f}",
        f"start_error_mhz = {start / 1e6:+.3f}",
        f"release_error_ps = {found['natural'] * 1e12:.1f}",
        f"divide_ratio = {ratio}",
    ]
    for name in found["plan"]:
        case = found[name]
        lines.append(f"{name} start error mhz {case['start'] / 1e6:+.3f}, first error ps {case['errors'][0] * 1e12:+.1f}")
        if name in counted:
            lines.append(f"{name} cycle errors ps: " + " ".join(f"{value * 1e12:.1f}" for value in case["errors"]))
        lines += [
            f"correction_vp_step_{name}_mv = {case['steps'][0] * 1e3:.2f}",
            f"correction_vint_step_{name}_mv = {case['steps'][1] * 1e3:.3f}",
            f"correction_sign_{name} = {case['sign']}",
        ]
    both = 1 if found["late"]["sign"] == 1 and found["early"]["sign"] == 1 else -1
    lines += [f"correction_sign = {both}", f"power_mw = {found[counted[0]]['power'] * 1e3:.3f}"]
    return lines
