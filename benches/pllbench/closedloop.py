# ------------------------------------------------------------------------------
# closedloop.py : settling, step and static-error runs of the loop
# ------------------------------------------------------------------------------

import re

import numpy as np

from . import measure, oscillator, spice

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
RATIO = 32
EDGE = 50e-12
SOURCE_OHMS = 200

# The behavioural clock swings to about the converters' rail. Its tanh edge is
# made as fast as the reference's (10 % to 90 % in 40 ps), because the lock
# follows the difference of the two edges and the model's default 70 ps edge
# moved it by tens of ps.
FB_LEVEL = 1.55
FB_SHARP = 94

FIRST_EDGE = 2e-9
START_ERROR = 1e-9
# A 100 ps ceiling left about 20 ps of numerical scatter on the edges. At tt
# a 10 ps ceiling moved the settled error from -0.85 ps to -0.94 ps, within
# the 0.06 ps to 0.20 ps by which its last two 16-cycle means still differ,
# and left the spur at -65.0 dBc, at 1.7 times the CPU.
#
# Every loop run takes a 40 ps ceiling. Against 20 ps it moved the settled
# error by +0.02 ps at tt and +0.47 ps at ss_cold, and the phase and
# frequency step responses at tt by at most 0.18 ps and 0.22 ps (0.09 % and
# 0.15 % of their peaks), and took 37 % to 39 % off the accepted timepoints.
SETTLE_STEP = 40e-12
LAST = 16
SETTLE_TOLERANCE = 2e-12

# The first run starts from the preset with fb 1 ns late and keeps 200
# cycles. At tt the 2 ps test first passed at 112 cycles, where the mean
# error was -3.6 ps and the wander 1.1 ps, against -0.85 ps and 0.06 ps at
# 200, so a shorter first run would move both rows by more than their spread.
#
# ngspice cannot carry a transient on from where it stopped, so a run that has
# not settled is followed by another that starts where it ended, with vint
# and the phase error of its last 16 cycles, until the cap on all the cycles
# run. At ss_cold a 96-cycle run from the end of a shorter one settled within
# 0.02 ps of a single 200-cycle run.
SETTLE_CYCLES = 200
SETTLE_MORE = 96
SETTLE_CAP = 400

# Step runs
PHASE_STEP = 0.2e-9
FREQUENCY_STEP = 0.005
STEP_LEAD = 4
# The integral zero's time constant is about 22 cycles, so the response is
# followed over five of them and more.
STEP_CYCLES = 120

# Static-error runs. A loop started near lock still takes hundreds of cycles to
# come to rest, so the static error is taken as the phase error at which the
# integral pump's net charge a cycle is zero. The reference moves by
# SWEEP_SHIFT after SWEEP_FIRST cycles, and the last SWEEP_USED cycles on each
# side give a straight line of charge against error.
SWEEP_START = 10e-12
SWEEP_SHIFT = 40e-12
SWEEP_FIRST = 3
SWEEP_USED = 2
SWEEP_TAIL = 0.5e-9

# At tt with no mismatch, four cycles a side and a 20 ps ceiling gave
# -2.60, -0.77 and 0.81 ps at the three lock points, three cycles and 40 ps
# gave -2.58, -0.73 and 1.03 ps in 40 % less time.
#
# The last reference edge only closes the last charge window and needs its
# feedback edge, so the run stops 0.5 ns after it, not half a period after.
# That took 7.5 % off the lock deck's timepoints at tt and left every error
# of two samples unchanged at 0.01 ps.
# The spe bench passes its own step ceiling and trtol, which it sets from a
# convergence run against a tight step. These are the defaults of the deck.
SWEEP_STEP = 40e-12
SWEEP_TRTOL = 7

# Operating point of the lock runs. Only vint carries the .ic, and out_i
# follows it through the hold switch. ngspice holds an .ic node that also
# carries a voltage source's current through a 1e10 S conductance, and
# pump_i, on the other side of vsense_i, has no conductance of its own with
# both output switches off. An .ic on out_i therefore left the sense current
# and pump_i to the rounding of numbers near 1e10 (pump_i jumped between
# 0 V, 1 V, 2048 V and 32768 V), and Newton did not converge even when
# node-set to the solution. Every stepping method then failed and the
# transient fallback ignored the .ic.
#
# The replica amplifiers of cp hold di and dp through loops of high gain, and
# some gmin steps took them hundreds of Newton iterations, against the 50
# that ngspice allows a step (itl2). With 500, all 180 points of the 60 decks
# of one earlier run converged, but two points of sample 17 at tt in a later
# run did not. With 5000, gmin stepping converged at those two and at the 30
# earlier points that had needed source stepping, in about 30 s a point, so
# that is the retry.
LOCK_OPTIONS = ".option itl2=500"
RETRY_OPTIONS = ".option itl2=5000"
START_TOLERANCE = 2e-3

# Source stepping also left the bias at its second operating point, the core
# at low current and vref near 0.47 V against 0.84 V to 0.99 V, at 5 of the
# 11 tt points where it was used, and the run stayed there. The earlier run
# had begun 13 of its tt points there. A 1 us supply ramp of two of those
# decks came up at the normal point. vp sits on vref at the operating point,
# so a run must also begin with vp near the centre of the fitted surface.
VP_WINDOW = 0.2

# Operating-point guesses. Newton from the default start never converged at a
# lock point, and the stepping took 10 s to 20 s a point, two thirds of the
# run. From within a few millivolts of the solution Newton converges in under
# ten iterations, but no estimate of the bias and replica nodes, not even the
# bias read from the twin runs, came that close. A guess deck therefore holds
# vint with a source and finds each point by ngspice's transient operating
# point alone (optran in 100 ns steps), in about 1000 iterations.
# Its node voltages become the lock deck's .nodeset, and the lock deck's own
# Newton run still sets the solution and honours the .ic on vint. The same
# transient operating point in the lock deck itself drifts off the .ic.
# clk_rail's servos take up to 16 us to bring vdd_clk up from zero. Over
# 10 us the guess left vdd_clk at 1.42 V against 1.56 V at tt, the lock
# deck's Newton run then failed, and source stepping left the bias at its
# second operating point, so the transient runs to 40 us.
GUESS_OPTRAN = "0 0 0 100n 40u 0"
GUESS_STOP   = 10e-12
GUESS_FIXED  = ("vint", "vdd", "en", "hold", "refsrc", "preset")
GUESS_WIDTH  = 6

VECTORS = ["v(ref)", "v(fb)", "v(vp)", "v(vint)", "v(vref)", "i(vsense_i)"]


def reference_pwl(edges, stop, high="{vdd}"):
    """A CMOS reference with 50 ps edges rising at the given times, half a period high, up to stop."""
    corners = [(0.0, "0")]
    for edge in edges:
        corners += [(edge, "0"), (edge + EDGE, high), (edge + PERIOD / 2, high), (edge + PERIOD / 2 + EDGE, "0")]
    for edge in edges:
        for first in (edge, edge + PERIOD / 2):
            if first < stop < first + EDGE:
                raise ValueError(f"the reference stops inside its edge at {first:.6e} s")
    kept = [(time, level) for time, level in corners if time < stop]
    points = [f"{time:.6e} {level}" for time, level in kept] + [f"{stop:.6e} {kept[-1][1]}"]
    return "pwl(" + " ".join(points) + ")"


def start_cycles(first_fb):
    """Initial excess cycles that put the first rising fb edge at first_fb."""
    return RATIO - first_fb * oscillator.TARGET


def settle_start():
    return start_cycles(FIRST_EDGE + START_ERROR)


def converter_diode(corner):
    """The six converters' bias stand-in, as the oscillator bench draws it."""
    found = [line for line in oscillator.stage_lines(corner, loaded=False) if line.startswith("xbufdiode")]
    if len(found) != 1:
        raise spice.SimulationError("the oscillator bench has no single six-converter diode")
    return found[0]


# ------------------------------------------------------------------------------
# Loop around the behavioural oscillator
# ------------------------------------------------------------------------------

# The behavioural oscillator's tuning response, as fast share and time
# constant of each input
RESPONSE = ("share_p", "tau_p", "share_i", "tau_i")


class Setup:
    """What the loop decks take from the transistor oscillator at one corner.

    response holds the fast share and bias-node time constant of each input
    (RESPONSE). Without it the behavioural oscillator follows its inputs at
    once, which only the static-error runs may assume.
    """

    def __init__(self, parameters, loads, rail_current, response=None):
        self.parameters = dict(parameters)
        self.loads = dict(loads)
        self.rail_current = float(rail_current)
        if not (self.rail_current > 0 and self.loads["c_vp"] > 0 and self.loads["c_vint"] > 0):
            raise measure.MeasureError("tuning loads and rail current must be positive")
        self.response = None
        if response is not None:
            if set(response) != set(RESPONSE):
                raise measure.MeasureError(f"the tuning response needs exactly {', '.join(RESPONSE)}")
            self.response = {name: float(response[name]) for name in RESPONSE}
            if not all(value > 0 and np.isfinite(value) for value in self.response.values()):
                raise measure.MeasureError("every share and time constant of the tuning response must be positive")

    def model_values(self):
        """The behavioural oscillator's fit and response, as .model parameters."""
        values = dict(self.parameters)
        values.update(self.response or {})
        return values


def loop_lines(corner, setup, start, reference, vint=None, fit=None):
    """Detector, pumps, filter, bias and rail on transistors around osc_behav.

    vint and fit may be given as deck expressions ("{lock_vint}"), so that
    alterparam can move the lock point between runs of one deck. Only vint
    carries the .ic; out_i follows it through the hold switch.
    """
    values = {name: f"{value:.6e}" for name, value in setup.model_values().items()}
    if fit is not None:
        values["f_fit"] = fit
    model = " ".join(f"{name}={value}" for name, value in values.items())
    lines = [
        ".option method=trap trtol=1",
        f".model oscfit osc_behav f_zero={oscillator.TARGET:.6e} ratio={RATIO} start={start:.6f} "
        f"level={FB_LEVEL} sharp={FB_SHARP} v_p0={oscillator.V_P0} v_i0={oscillator.V_I0} {model}",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vhold hold 0 0",
        f"vrefsrc refsrc 0 {reference}",
        f"rref refsrc ref {SOURCE_OHMS}",
        "cw_ref ref 0 20f",
        "xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        oscillator.diode("cmldiode", "ib_cml"),
        converter_diode(corner),
        oscillator.diode("vcodiode", "ib_vco"),
        "xrail vdd 0 vdd_clk clk_rail",
        "* the six converters' mean current, measured on the loaded oscillator",
        f"irail vdd_clk 0 {setup.rail_current:.6e}",
        "xpfd vdd_clk 0 en ref fb up up_b dn dn_b pfd",
        "xcp vdd 0 en up up_b dn dn_b ib_cp vp pump_i cp",
        "vsense_i pump_i out_i 0",
        "xlpf vdd 0 vp out_i vref vmid hold preset vp vint lpf",
        "nosc vp vint fb excess 0 oscfit",
        "cw_fb fb 0 20f",
        f"cvar_vp vp 0 {setup.loads['c_vp']:.6e}",
        f"cvar_vint vint 0 {setup.loads['c_vint']:.6e}",
    ]
    if vint is None:
        lines.append("vpreset preset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)")
    else:
        start_vint = vint if isinstance(vint, str) else f"{vint:.6f}"
        lines += ["vpreset preset 0 0", f".ic v(vint)={start_vint}"]
    return lines


def run_lines(stop, table, step=SETTLE_STEP):
    names = " ".join(VECTORS)
    return [f".save {names} v(excess)", f".tran 5p {stop:.6e} 0 {step}", ".control", "set wr_singlescale",
            "set wr_vecnames", "run", f"wrdata {table} {names}", ".endc"]


def run_loop(corner, folder, name, title, lines):
    spice.run(spice.deck(corner, title, "\n".join(lines)), folder, name)
    return spice.table(folder / f"{name}.txt", ["time"] + VECTORS)


def edges_of(data, ref_level, fb_level):
    ref = measure.crossings(data["time"], data["v(ref)"], ref_level, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], fb_level, "rise")
    return ref, fb


def errors_of(data, vdd):
    ref, fb = edges_of(data, vdd / 2, FB_LEVEL / 2)
    return measure.phase_errors(ref, fb, PERIOD)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settle_deck_lines(corner, setup, cycles, vint=None, error=START_ERROR):
    """The preset start when vint is None, otherwise a start from the lock state (vint, error)."""
    stop = FIRST_EDGE + cycles * PERIOD
    reference = f"pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    start = start_cycles(FIRST_EDGE + (0 if vint is None else EDGE / 2) + error)
    return loop_lines(corner, setup, start, reference, vint=vint), run_lines(stop, "settle.txt")


def settle_figures(data, vdd):
    _, errors = errors_of(data, vdd)
    mean, spread = measure.settled(errors, LAST)
    return errors, mean, spread


def settle_test(errors, count=LAST, tolerance=SETTLE_TOLERANCE):
    """(settled, change): the mean of the last count errors against the count before."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * count:
        raise measure.MeasureError(f"{errors.size} comparisons, fewer than the {2 * count} needed")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not a number")
    change = float(np.mean(errors[-count:]) - np.mean(errors[-2 * count:-count]))
    return abs(change) <= tolerance, change


def settle_schedule(first=SETTLE_CYCLES, more=SETTLE_MORE, cap=SETTLE_CAP):
    """Cycle counts of the successive runs, which add up to the cap."""
    if not (2 * LAST <= first <= cap and more >= 2 * LAST):
        raise ValueError(f"the schedule needs {2 * LAST} <= first <= cap and later runs of {2 * LAST} or more")
    counts = [first]
    while sum(counts) < cap:
        counts.append(min(more, cap - sum(counts)))
    if counts[-1] < 2 * LAST:
        counts[-2:] = [counts[-2] + counts[-1]]
    return counts


def settle(corner, folder, setup):
    """Runs from the preset until settled; returns (data, errors, mean, spread, cycles run)."""
    vint, error, cycles_run = None, START_ERROR, 0
    for cycles in settle_schedule():
        circuit, control = settle_deck_lines(corner, setup, cycles, vint, error)
        title = "settling run, behavioural oscillator and dividers"
        if vint is None:
            data = run_loop(corner, folder, "settle", title, circuit + control)
        else:
            data = from_lock(corner, folder, "settle", title, circuit, control, vint)
        cycles_run += cycles
        errors, mean, spread = settle_figures(data, corner.vdd)
        done, change = settle_test(errors)
        if done:
            return data, errors, mean, spread, cycles_run
        vint, error = float(np.mean(data["v(vint)"][tail_of(data)])), mean
    raise measure.MeasureError(f"still moving by {change * 1e12:.2f} ps after the cap of {SETTLE_CAP} cycles")


def tail_of(data, count=LAST):
    """Samples of the last count reference cycles of a run."""
    return data["time"] >= data["time"][-1] - count * PERIOD


# ------------------------------------------------------------------------------
# Step runs from lock
# ------------------------------------------------------------------------------

def step_edges(kind, count):
    """Rising reference edges: STEP_LEAD cycles as at lock, then the step."""
    lead = [FIRST_EDGE + index * PERIOD for index in range(STEP_LEAD)]
    base = lead[-1]
    if kind == "phase":
        after = [base + PHASE_STEP + index * PERIOD for index in range(1, count + 1)]
    elif kind == "frequency":
        period = PERIOD / (1 + FREQUENCY_STEP)
        after = [base + index * period for index in range(1, count + 1)]
    else:
        raise ValueError(f"a step is phase or frequency, not {kind!r}")
    return lead + after


def step_response(data, vdd, step_time):
    """fb minus ref for every reference edge from the step on, and the largest vp swing."""
    ref, errors = errors_of(data, vdd)
    keep = ref >= step_time - EDGE
    if np.count_nonzero(keep) < STEP_CYCLES:
        raise measure.MeasureError(f"{np.count_nonzero(keep)} comparisons after the step, {STEP_CYCLES} needed")
    before = data["v(vp)"][data["time"] < step_time]
    after = data["v(vp)"][data["time"] >= step_time]
    if before.size == 0 or after.size == 0:
        raise measure.MeasureError("the run does not reach across the step")
    swing = float(np.max(np.abs(after - before[-1])))
    return errors[keep][:STEP_CYCLES], swing


def from_lock(corner, folder, name, title, circuit, control, vint):
    """Run a loop deck whose operating point holds vint by its .ic alone; returns the table.

    The operating point takes more Newton iterations a step than ngspice's
    default, as in the static-error runs but with no guess deck, and is
    retried with more still when the run did not begin at its lock point.
    """
    for options in (LOCK_OPTIONS, RETRY_OPTIONS):
        data = run_loop(corner, folder, name, title, circuit + [options] + control)
        try:
            check_start(data, vint)
        except measure.MeasureError as missed:
            print(f"# {name}: {missed}", flush=True)
            continue
        return data
    raise measure.MeasureError(f"the {name} run did not begin at its lock point, vint {vint:.4f} V")


def step_run(corner, folder, setup, kind, vint, error):
    """A run from lock (vint, phase error) through a reference step; returns (errors, vp swing)."""
    edges = step_edges(kind, STEP_CYCLES + 2)
    stop = edges[-1] + PERIOD / 2 + 2 * EDGE
    start = start_cycles(FIRST_EDGE + EDGE / 2 + error)
    circuit = loop_lines(corner, setup, start, reference_pwl(edges, stop), vint=vint)
    data = from_lock(corner, folder, f"{kind}_step", f"{kind} step of the reference from lock", circuit,
                     run_lines(stop, f"{kind}_step.txt"), vint)
    return step_response(data, corner.vdd, edges[STEP_LEAD])


def phase_step(corner, folder, setup, vint, error):
    """Per-cycle phase error (s) after a 0.2 ns reference phase step, and the vp swing (V)."""
    return step_run(corner, folder, setup, "phase", vint, error)


def frequency_step(corner, folder, setup, vint, error):
    """Per-cycle phase error (s) after a 0.5 % reference frequency step, and the vp swing (V)."""
    return step_run(corner, folder, setup, "frequency", vint, error)


# ------------------------------------------------------------------------------
# Static error near lock
# ------------------------------------------------------------------------------

def centred(parameters, vint, vp=oscillator.V_P0):
    """The fitted surface shifted so that it runs at the target at (vint, vp)."""
    moved = dict(parameters)
    moved["f_fit"] += oscillator.TARGET - oscillator.surface(parameters, vint, vp)
    return moved


def sweep_edges(count):
    edges = [FIRST_EDGE + index * PERIOD for index in range(SWEEP_FIRST)]
    edges += [FIRST_EDGE + SWEEP_SHIFT + index * PERIOD for index in range(SWEEP_FIRST, count)]
    return edges


# Every lock point runs in one process, moved by alterparam and reset, so
# that the points of a sample share one mismatch draw. The drawn threshold
# shifts of both integral pump current sources are printed after each run
# as the check. Operating-point voltages make poor marks, because they move
# with the lock point.
LOCK_MARKS = ["@m.xcp.xmusi.msky130_fd_pr__pfet_01v8_lvt[delvto]", "@m.xcp.xmdsi.msky130_fd_pr__nfet_01v8[delvto]"]
MARK_TOLERANCE = 1e-12


def sweep_circuit(corner, setup, points, trtol=SWEEP_TRTOL):
    """Loop lines at the first (vint, f_fit, table) point, with the run's stop time."""
    if not points:
        raise ValueError("a sweep needs one or more lock points")
    count = 2 * SWEEP_FIRST
    edges = sweep_edges(count)
    stop = edges[-1] + SWEEP_TAIL
    start = start_cycles(FIRST_EDGE + EDGE / 2 + SWEEP_START)
    first_vint, first_fit, _ = points[0]
    lines = [f".param lock_vint={first_vint:.6f} lock_fit={first_fit:.6e}"]
    lines += loop_lines(corner, setup, start, reference_pwl(edges, stop), vint="{lock_vint}", fit="{lock_fit}")
    lines.insert(lines.index(".option method=trap trtol=1") + 1, f".option trtol={trtol:g}")
    return lines, stop


def move_lines(vint, fit):
    return [f"alterparam lock_vint={vint:.6f}", f"alterparam lock_fit={fit:.6e}"]


def sweep_lines(corner, setup, points, options=LOCK_OPTIONS, guesses=None, step=SWEEP_STEP, trtol=SWEEP_TRTOL):
    """One deck for the reference shift from lock at each (vint, f_fit, table) in turn.

    guesses, one {node: voltage} a point from the guess deck, become the
    .nodeset of every run. step is the time-step ceiling.
    """
    lines, stop = sweep_circuit(corner, setup, points, trtol)
    if options:
        lines.append(options)
    nodes = guess_nodes(guesses, len(points)) if guesses is not None else []
    if nodes:
        values = [f"guess_{index}={guesses[0][node]:.6e}" for index, node in enumerate(nodes)]
        settings = [f"v({node})={{guess_{index}}}" for index, node in enumerate(nodes)]
        for first in range(0, len(nodes), GUESS_WIDTH):
            lines.append(".param " + " ".join(values[first:first + GUESS_WIDTH]))
        for first in range(0, len(nodes), GUESS_WIDTH):
            lines.append(".nodeset " + " ".join(settings[first:first + GUESS_WIDTH]))

    names = " ".join(VECTORS)
    lines += [f".save {names} v(excess)", f".tran 5p {stop:.6e} 0 {step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (vint, fit, table) in enumerate(points):
        if index:
            lines += move_lines(vint, fit)
            lines += [f"alterparam guess_{number}={guesses[index][node]:.6e}" for number, node in enumerate(nodes)]
            lines.append("reset")
        lines += ["run", f"echo lock_point {index} vint {vint:.6f}"]
        lines += [f"print {mark}" for mark in LOCK_MARKS]
        lines.append(f"wrdata {table} {names}")
    return lines + [".endc"]


# ------------------------------------------------------------------------------
# Operating-point guesses
# ------------------------------------------------------------------------------

def guess_lines(corner, setup, points):
    """One deck that finds each lock point's operating point with vint held by a source."""
    lines, _ = sweep_circuit(corner, setup, points)
    held = lines.index(".ic v(vint)={lock_vint}")
    lines[held] = "vguess vint 0 {lock_vint}"
    lines += [f".tran 5p {GUESS_STOP:.6e}", ".control"]
    for index, (vint, fit, _) in enumerate(points):
        if index:
            lines += move_lines(vint, fit) + ["reset"]
        lines += [f"optran {GUESS_OPTRAN}", "run", f"echo guess_point {index} vint {vint:.6f}"]
    return lines + [".endc"]


def operating_points(log, count):
    """{node: voltage} of each run's initial transient solution in a log, in order."""
    found = []
    for block in log.split("Initial Transient Solution")[1:]:
        rows = block.splitlines()
        try:
            first = next(number for number, row in enumerate(rows) if re.match(r"^-+\s+-+\s*$", row)) + 1
        except StopIteration:
            raise measure.MeasureError("an initial transient solution has no table") from None
        voltages = {}
        for row in rows[first:]:
            if not row.strip():
                break
            words = row.split()
            if len(words) != 2:
                raise measure.MeasureError(f"unreadable operating-point row {row.strip()!r}")
            name, value = words
            try:
                voltages[name] = float(value)
            except ValueError:
                raise measure.MeasureError(f"unreadable operating-point row {row.strip()!r}") from None
            if not np.isfinite(voltages[name]):
                raise measure.MeasureError(f"{name} is not a number at the operating point")
        if not voltages:
            raise measure.MeasureError("an initial transient solution is empty")
        found.append(voltages)
    if len(found) != count:
        raise measure.MeasureError(f"the log holds {len(found)} operating points, {count} expected")
    return found


def guess_nodes(guesses, count):
    """Nodes that every guess sets, less the branches and the nodes that sources or the .ic hold."""
    if len(guesses) != count:
        raise measure.MeasureError(f"{len(guesses)} guesses for {count} lock points")
    nodes = [name for name in guesses[0] if "#" not in name and name not in GUESS_FIXED]
    if not nodes or any(set(guess) != set(guesses[0]) for guess in guesses):
        raise measure.MeasureError("the guesses do not set the same nodes")
    return nodes


def lock_marks(log, count):
    """The values of LOCK_MARKS printed after each of count runs, one row a run."""
    rows = []
    for mark in LOCK_MARKS:
        pattern = re.compile(rf"(?m)^{re.escape(mark)}\s*=\s*([-+0-9.eE]+)\s*$")
        rows.append([float(value) for value in pattern.findall(log)])
    if any(len(row) != count for row in rows):
        raise measure.MeasureError(f"the log holds {[len(row) for row in rows]} marks, {count} runs expected")
    return np.array(rows).T


def same_draw(marks, tolerance=MARK_TOLERANCE):
    """Largest difference of any run's marks from the first run's; raises past tolerance."""
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 2 or marks.shape[0] < 1 or not np.all(np.isfinite(marks)):
        raise measure.MeasureError("the lock marks are missing or not numbers")
    spread = float(np.max(np.abs(marks - marks[0])))
    if spread > tolerance:
        raise measure.MeasureError(f"the lock points do not share one mismatch draw (marks differ by {spread:.3e})")
    return spread


def check_start(data, vint, tolerance=START_TOLERANCE, window=VP_WINDOW):
    """Raise unless the run began at its lock point, with vp near the surface's centre."""
    first = float(data["v(vint)"][0])
    if not abs(first - vint) <= tolerance:
        raise measure.MeasureError(f"the run began with vint at {first:.4f} V, not at {vint:.4f} V; "
                                   "the operating point missed its .ic")
    vp = float(data["v(vp)"][0])
    if not abs(vp - oscillator.V_P0) <= window:
        raise measure.MeasureError(f"the run began with vp at {vp:.4f} V, over {window} V from {oscillator.V_P0} V; "
                                   "the bias is at its second operating point")
    return first


def cycle_charges(time, current, edges):
    """Charge into the integral node between successive reference edges, less 2 ns."""
    charges = []
    for first, second in zip(edges[:-1], edges[1:]):
        window = (time >= first - 2e-9) & (time <= second - 2e-9)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError("a cycle holds no samples of the pump current")
        charges.append(measure.charge(time[window], current[window])[-1])
    return np.array(charges)


def zero_charge_error(errors, charges):
    """Phase error at which the integral pump's net charge a cycle is zero, by a straight line."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape:
        raise measure.MeasureError("two or more (error, charge) pairs are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("an error or a charge is not a number")
    if np.ptp(errors) < 1e-12:
        raise measure.MeasureError("the errors do not spread, so no slope can be found")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise measure.MeasureError("the charge does not rise with a late feedback edge")
    return -offset / slope


def static_error(data, vdd):
    """Static error from the cycles before and after the reference shift."""
    ref, errors = errors_of(data, vdd)
    if ref.size < 2 * SWEEP_FIRST:
        raise measure.MeasureError(f"{ref.size} comparisons, {2 * SWEEP_FIRST} needed")
    charges = cycle_charges(data["time"], data["i(vsense_i)"], ref[:2 * SWEEP_FIRST])
    used = list(range(SWEEP_FIRST - SWEEP_USED, SWEEP_FIRST)) + list(range(2 * SWEEP_FIRST - SWEEP_USED - 1, 2 * SWEEP_FIRST - 1))
    return zero_charge_error(errors[used], charges[used])
