# ------------------------------------------------------------------------------
# oscillator.py : loaded oscillator runs, tuning fit and block figures
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

from . import measure, netlist, spice

BITS = 6
CODES = range(2 ** BITS)
TARGET = 4.0e9

# Each point starts from its own operating point, because a varactor's bias
# through its poly resistor settles over hundreds of ns after a tuning step.
# The kick below puts about 0.4 pC on the tank, so the swing starts near
# 1.5 V. At ss and code 63, the slowest point, the swing was within 0.2 %
# of final by 4 ns, and the frequency read from 4 ns agreed with the one
# read from 6 ns within 0.2 MHz.
# The step is bounded by the truncation error above 5 ps. Runs at 7.5 and
# 10 ps took as much CPU and read 1.6 MHz lower at tt, code 0.
STEP = 5e-12
SETTLE = 4e-9
WINDOW = 2e-9

# The osc bench reads its end codes from 3 ns. At ss and code 63 the swing
# still grew by 2.9 % over 2 ns to 4 ns, and the read from 3 ns sat 0.3 MHz
# above the one from 4 ns. Starting the off bank nodes from the levels of a
# running code 0 moved code 31 by 1.9 MHz, because each off node's level
# depends on the code.
SHORT_SETTLE = 3e-9

# Runs with a sized kick stop at 3.5 ns and read from 2 ns. At ss the swing
# of code 62 is then still 1.4 % short, which reads 0.3 MHz high, and from
# 1.5 ns it read 1.3 MHz high. The frequency also creeps up as the mean of
# every off bank node settles through 240 kohm, by up to 0.74 MHz a ns at
# code 0 at ss_cold, at a nearly constant rate from 1.2 ns on. Each read is
# therefore moved to READ_TIME, the middle of the end codes' own window, at
# the rate that code 0 shows from 3 ns to 6 ns at the same point, scaled by
# the share of bank units that are off. The unloaded run has no divider and
# a creep of its own, so it reads from 2.5 ns to 4 ns as it stands.
SIZED_SETTLE = 2.0e-9
SIZED_WINDOW = 1.5e-9
UNLOADED_SETTLE = 2.5e-9
READ_TIME = SHORT_SETTLE + WINDOW / 2
CREEP_START = SHORT_SETTLE

# A running oscillator swings 1.5 V to 2.4 V (differential peak) at the
# three corners. The divider's input coupling passes about a 3.5th of the
# drain swing, so the floor still leaves about 0.29 V at its clock pair.
AMPLITUDE_FLOOR = 1.0
# A free ring-down at a coil Q of 10 to 12 falls by more than 60 % a ns, so
# the kick's own swing is gone long before the window opens.
# At ss and code 63, a swing 1.5 % short of its final value read 2 MHz high.
AMPLITUDE_CHANGE = 0.02

# Converter outputs carry the clkbuf_16 input (7.4 fF, from the kit's Liberty) and 100 fF of wire.
PHASE_LOAD = "107.4f"
# The feedback and dummy converters each drive a TSPC clock input and its wire.
DIVIDER_LOAD = "25f"

V_I0, V_P0 = 0.85, 0.90


def bands(code):
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def diode(name, node):
    """A diode-connected NMOS, the next-stage stand-in on a bias current output."""
    return f"x{name} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


# ------------------------------------------------------------------------------
# Oscillator and tank instances
# ------------------------------------------------------------------------------

def connections(corner):
    """Outer nodes of xvco and xtank, by the port names of the cells in the netlist.

    Each of the tank's centre taps goes to the oscillator's own feed where the
    vco cell has a port of that name, and to vdd where it has none.
    """
    text = corner.netlist.read_text()
    vco_ports = netlist.ports(text, "vco")
    tank_ports = netlist.ports(text, "tank")
    taps = {tap: tap if tap in vco_ports else "vdd" for tap in ("ct_d", "ct_g")}
    vco_nodes = {"vss": "0", "en": "vco_en", **taps}
    tank_nodes = {"vss": "0", **taps}
    known = {"vdd", "band5", "band4", "band3", "band2", "band1", "band0", "vp", "vint", "vgate", "ib_vco",
             "d_p", "d_n", "g_p", "g_n"}
    for cell, ports, fixed in (("vco", vco_ports, vco_nodes), ("tank", tank_ports, tank_nodes)):
        unknown = [port for port in ports if port not in fixed and port not in known]
        if unknown:
            raise netlist.NetlistError(f"{cell} has ports this bench does not know: {', '.join(unknown)}")
    return ([vco_nodes.get(port, port) for port in vco_ports],
            [tank_nodes.get(port, port) for port in tank_ports])


# The operating point starts with gmin stepping (noopiter), since plain
# iteration overflows the varactor model's log(cosh). gmin falls by 3 a step,
# because with the default 10 a trial point overflowed it at -40 C with high
# passives.
DECK_OPTIONS = ".option method=trap trtol=1 noopiter gminfactor=3"


def stage_lines(corner, loaded=True, sense_rail=False, pump_diode=True):
    """The oscillator with its bias, and the divider, rail and converters that load it.

    pump_diode stands in for the pumps on ib_cp, for decks without the cp cell.
    """
    vco, tank = connections(corner)
    lines = ["xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias"]
    if pump_diode:
        lines += ["* next-stage stand-in for the pump's bias input", diode("cpdiode", "ib_cp")]
    lines += [
        f"xvco {' '.join(vco)} vco",
        f"xtank {' '.join(tank)} tank",
    ]
    if not loaded:
        return lines + ["* unloaded: bias outputs of the divider and converters",
                        diode("cmldiode", "ib_cml"),
                        "xbufdiode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 "
                        "ad=3.48 as=4.06 pd=25.38 ps=29.44"]
    rail = "vdd_buf" if sense_rail else "vdd_clk"
    lines += [
        "xrail vdd 0 vdd_clk clk_rail",
        "* the divider, on the filtered rail, is released from reset so it leaves its balanced state",
        "vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
        "xdiv vdd_clk 0 rst ib_cml d_p d_n i_p i_n q_p q_n cml_div2",
    ]
    if sense_rail:
        lines += ["* ammeter between the rail and the six converters", "vsense vdd_clk vdd_buf 0"]
    lines += [
        f"xclk0 {rail} 0 ib_buf i_p i_n clk_0 cml2cmos",
        f"xclk90 {rail} 0 ib_buf q_p q_n clk_90 cml2cmos",
        f"xclk180 {rail} 0 ib_buf i_n i_p clk_180 cml2cmos",
        f"xclk270 {rail} 0 ib_buf q_n q_p clk_270 cml2cmos",
        f"xclkfb {rail} 0 ib_buf i_p i_n clk_fb cml2cmos",
        f"xclkdummy {rail} 0 ib_buf q_p q_n clk_dummy cml2cmos",
    ]
    lines += [f"cload_{name} {name} 0 {PHASE_LOAD}" for name in ("clk_0", "clk_90", "clk_180", "clk_270")]
    lines += [f"cload_{name} {name} 0 {DIVIDER_LOAD}" for name in ("clk_fb", "clk_dummy")]
    return lines


def source_lines(code, vint, vp, supply="vdd", enable=True, vint_source=None, vp_source=None):
    """Supply, enables, bands and tuning sources; a tuning source may be given as a full value."""
    lines = [
        DECK_OPTIONS,
        f"vdd vdd 0 {{{supply}}}",
        f"ven en 0 {{{supply}}}",
        f"vvint vint 0 {vint_source or vint}",
        f"vvp vp 0 {vp_source or vp}",
    ]
    if enable:
        lines.append(f"vvcoen vco_en 0 {{{supply}}}")
    lines += [f"vband{5 - index} band{5 - index} 0 {{{bit}*({supply})}}" for index, bit in enumerate(bands(code))]
    return lines


KICK = "ikick d_p d_n pulse(0 2m 0 20p 20p 200p 1)"
KICK_CURRENT = 2e-3
KICK_END = 220e-12


def sized_kick(scale):
    """KICK with its current scaled, same edges and width."""
    if not 0 < scale < math.inf:
        raise measure.MeasureError(f"a kick scale of {scale} is not a positive number")
    return f"ikick d_p d_n pulse(0 {KICK_CURRENT * scale * 1e3:.4f}m 0 20p 20p 200p 1)"


# A run keeps only the node voltages and source currents that its lets and
# its table read. Keeping every vector took 8 % more CPU in an osc run.
SAVED = re.compile(r"\b[vi]\([^()]+\)")


def save_line(lines):
    """A save command for every v(...) and i(...) that these control lines read, in order of first use."""
    found = []
    for line in lines:
        for vector in SAVED.findall(line):
            if vector not in found:
                found.append(vector)
    if not found:
        raise measure.MeasureError("the control lines read no node voltage or source current")
    return "save " + " ".join(found)


def control_lines(stop, table, vectors, lets=(), step=STEP):
    reads = ["let dd = v(d_p) - v(d_n)", *lets, f"wrdata {table} {' '.join(vectors)}"]
    return [".control", "set wr_singlescale", "set wr_vecnames", save_line(reads),
            f"tran {step} {stop:.6e} 0 {step}", *reads, ".endc"]


# ------------------------------------------------------------------------------
# Frequency at one point
# ------------------------------------------------------------------------------

def deck(corner, name, code, point, loaded=True, probes=(), stop=SETTLE + WINDOW, kick=KICK):
    """A deck that runs one (vint, vp) point at one code and writes its table.

    Each point runs in a process of its own. Run after run in one process,
    the operating point starts from the last solution and at times did not
    converge for many minutes.
    """
    vint, vp = point
    table = f"{name}.txt"
    body = source_lines(code, vint, vp) + stage_lines(corner, loaded) + ["* start-up kick", kick]
    body += control_lines(stop, table, ["dd"] + [f"v({node})" for node in probes])
    return spice.deck(corner, f"oscillator at code {code}, vint {vint} V, vp {vp} V", "\n".join(body)), table


def running(time, dd, start, stop):
    """Frequency of a running oscillator over [start, stop], after the amplitude check."""
    measure.steady_amplitude(time, dd, start, stop, AMPLITUDE_FLOOR, AMPLITUDE_CHANGE)
    return measure.frequency(time, dd, 0.0, start=start, stop=stop)


def frequency_of(folder, table, start=SETTLE, stop=None):
    data = spice.table(folder / table, ["time", "dd"])
    return running(data["time"], data["dd"], start, data["time"][-1] if stop is None else stop)


def referred(time, dd, start, stop, rate, at=READ_TIME):
    """Frequency over [start, stop] after the amplitude check, moved to time at by rate (Hz/s)."""
    measure.steady_amplitude(time, dd, start, stop, AMPLITUDE_FLOOR, AMPLITUDE_CHANGE)
    edges = measure.window_edges(time, dd, 0.0, start, stop)
    return measure.edge_frequency(edges) + rate * (at - (edges[0] + edges[-1]) / 2)


def creep(time, dd, start, stop):
    """Rate of change of the frequency over [start, stop] in Hz/s, from a parabola through the edge count."""
    measure.steady_amplitude(time, dd, start, stop, AMPLITUDE_FLOOR, AMPLITUDE_CHANGE)
    edges = measure.window_edges(time, dd, 0.0, start, stop)
    if edges.size < 8:
        raise measure.MeasureError(f"only {edges.size} rising edges from {start * 1e9:.2f} ns, too few for a creep")
    middle = float(np.mean(edges))
    curvature = np.polyfit(edges - middle, np.arange(edges.size), 2)[0]
    return 2 * float(curvature)


def sweep_jobs(corner, codes, points, loaded=True, probed=(), nodes=(), settle=SETTLE, prefix=None,
               window=WINDOW, kicks=None):
    """Decks of every point at every code, and {code: tables}.

    A probed code always runs SETTLE + WINDOW from rest with KICK, because
    its stress is read over the whole run, start-up included. Every other
    run stops at settle + window, and kicks(code, index), where given,
    scales its kick.
    """
    prefix = prefix or ("osc" if loaded else "bare")
    jobs, tables = [], {}
    for code in codes:
        tables[code] = []
        for index, point in enumerate(points):
            name = f"{prefix}_{code:02d}_{index}"
            probes = nodes if code in probed else ()
            if probes:
                stop, kick = max(settle, SETTLE) + WINDOW, KICK
            else:
                stop = settle + window
                kick = sized_kick(kicks(code, index)) if kicks else KICK
            text, table = deck(corner, name, code, point, loaded, probes, stop, kick)
            jobs.append((name, text))
            tables[code].append(table)
    return jobs, tables


def read_sweep(folder, tables, settle=SETTLE, window=WINDOW, rates=None):
    """{code: [frequency at each point]}, each read over [settle, settle + window].

    With rates(code, index) in Hz/s, each read is moved to READ_TIME.
    """
    if rates is None:
        return {code: [frequency_of(folder, table, settle, settle + window) for table in names]
                for code, names in tables.items()}
    found = {}
    for code, names in tables.items():
        found[code] = []
        for index, name in enumerate(names):
            data = spice.table(folder / name, ["time", "dd"])
            found[code].append(referred(data["time"], data["dd"], settle, settle + window, rates(code, index)))
    return found


def sweep(corner, folder, codes, points, loaded=True, probed=(), settle=SETTLE):
    """{code: [frequency at each point]}, and {code: tables} for the probed codes."""
    devices = stress_devices(corner, loaded) if probed else []
    jobs, tables = sweep_jobs(corner, codes, points, loaded, probed, stress_nodes(devices), settle)
    spice.run_many(jobs, folder)
    return read_sweep(folder, tables, settle), {code: tables[code] for code in probed}, devices


# ------------------------------------------------------------------------------
# Kick sizing and creep
# ------------------------------------------------------------------------------

# The end codes run from rest with KICK. The ratio of each run's steady swing
# to the swing of its first whole cycle after the kick scales the kick of the
# codes between them, so those runs start near their own swing. At ss the
# swing of code 63 otherwise grows until about 4 ns.
# Code 0's runs also give the creep. It is taken as zero at code 63 rather
# than read there, because at ss the swing of code 63 is still settling over
# the fit, which reads as a creep of -0.4 MHz a ns.

def kick_scale(time, dd, start, stop):
    """Steady swing over [start, stop] divided by the swing of the first cycle after KICK."""
    final = measure.steady_amplitude(time, dd, start, stop, AMPLITUDE_FLOOR, AMPLITUDE_CHANGE)
    _, amplitudes = measure.cycle_amplitudes(time, dd, 0.0, start=KICK_END, stop=start)
    return final / amplitudes[0]


def kick_scales(folder, tables, settle=SHORT_SETTLE, window=WINDOW):
    """{code: [kick scale at each point]} from runs made with KICK."""
    scales = {}
    for code, names in tables.items():
        scales[code] = []
        for name in names:
            data = spice.table(folder / name, ["time", "dd"])
            scales[code].append(kick_scale(data["time"], data["dd"], settle, settle + window))
    return scales


def by_code(values):
    """f(code, index) linear in code between the values at the first and last code.

    Without an index it takes the mean over the points, for the inner grid
    points.
    """
    low, high = CODES[0], CODES[-1]
    missing = [code for code in (low, high) if code not in values]
    if missing or len(values[low]) != len(values[high]) or not values[low]:
        raise measure.MeasureError(f"both end codes need a value at the same points, not {sorted(values)}")

    def at(code, index=None):
        if index is None:
            first, last = float(np.mean(values[low])), float(np.mean(values[high]))
        else:
            first, last = values[low][index], values[high][index]
        return first + (last - first) * (code - low) / (high - low)

    return at


def creep_rates(folder, names, start=CREEP_START):
    """Creep of each of code 0's runs in names, each from start to the end of its table."""
    rates = []
    for name in names:
        data = spice.table(folder / name, ["time", "dd"])
        rates.append(creep(data["time"], data["dd"], start, data["time"][-1]))
    return rates


def creep_by_code(rates):
    """f(code, index) that scales code 0's creep by the share of bank units off at code."""
    return by_code({CODES[0]: list(rates), CODES[-1]: [0.0] * len(rates)})


def counted(text):
    """A deck that also prints ngspice's own counts at its end."""
    if "\n.endc" not in text:
        raise spice.SimulationError("the deck has no control section to count in")
    return text.replace("\n.endc", "\nrusage all\n.endc", 1)


def run_counts(log):
    """(transient timepoints, transient iterations) from the log of a counted deck."""
    found = []
    for key in ("Transient timepoints", "Transient iterations"):
        match = re.search(rf"(?m)^{key}\s*=\s*(\d+)\s*$", log)
        if not match:
            raise spice.SimulationError(f"the log has no line '{key} = N'")
        found.append(int(match.group(1)))
    return tuple(found)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

# The tank is a pi model with no kit device, so the stress check covers the
# oscillator and the divider that loads its drains.
def stress_devices(corner, loaded=True):
    text = corner.netlist.read_text()
    vco, _ = connections(corner)
    found = netlist.devices(text, "vco", "xvco", vco)
    if loaded:
        found += netlist.devices(text, "cml_div2", "xdiv",
                                 ["vdd_clk", "0", "rst", "ib_cml", "d_p", "d_n", "i_p", "i_n", "q_p", "q_n"])
    return found


def stress_nodes(devices):
    return sorted({node for _, pairs in devices for first, second, _ in pairs for node in (first, second)} - {"0"})


def stress(folder, tables, devices):
    """Least margin over the whole of every probed table, start-up included."""
    worst = (np.inf, None)
    nodes = stress_nodes(devices)
    for table in tables:
        data = spice.table(folder / table, ["time"] + [f"v({node})" for node in nodes])
        voltages = {node: data[f"v({node})"] for node in nodes}
        voltages["0"] = np.zeros(data["time"].size)
        worst = min(worst, measure.stress_margin(devices, voltages), key=lambda pair: pair[0])
    return worst


# ------------------------------------------------------------------------------
# Band search and fit
# ------------------------------------------------------------------------------

def search(corner, folder, vint=V_I0, vp=V_P0):
    """Binary search for the code nearest TARGET at the given tuning voltages."""
    low, high = 0, len(CODES) - 1
    seen = {}

    def at(code):
        if code not in seen:
            found, _, _ = sweep(corner, folder, [code], [(vint, vp)])
            seen[code] = found[code][0]
        return seen[code]

    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > TARGET:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(at(code) - TARGET))
    return best, seen


FIT_VINT = (0.50, 0.85, 1.20)
FIT_VP = (0.70, 0.90, 1.10)


def fit(points, frequencies):
    """Least-squares tuning surface about (V_I0, V_P0); returns the Verilog-A parameters."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.shape[0] < 6 or points.shape[0] != frequencies.size:
        raise measure.MeasureError("the fit needs six or more points with a frequency each")
    di = points[:, 0] - V_I0
    dp = points[:, 1] - V_P0
    basis = np.column_stack([np.ones_like(di), dp, di, di * di, dp * di, dp * dp])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, frequencies, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasureError("the fit points do not span both tuning inputs")
    residual = float(np.max(np.abs(basis @ coefficients - frequencies)))
    names = ("f_fit", "k_p", "k_i", "k_ii", "k_pi", "k_pp")
    return dict(zip(names, map(float, coefficients))), residual


def surface(parameters, vint, vp):
    di, dp = vint - V_I0, vp - V_P0
    return (parameters["f_fit"] + parameters["k_p"] * dp + parameters["k_i"] * di + parameters["k_ii"] * di * di
            + parameters["k_pi"] * dp * di + parameters["k_pp"] * dp * dp)


def solve_vint(parameters, vp, target=TARGET):
    """vint in the window where the fitted surface meets target, by bisection."""
    low, high = FIT_VINT[0], FIT_VINT[-1]
    f_low, f_high = surface(parameters, low, vp) - target, surface(parameters, high, vp) - target
    if f_low * f_high > 0:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz lies outside the window at this code")
    for _ in range(60):
        middle = (low + high) / 2
        value = surface(parameters, middle, vp) - target
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Tuning loads
# ------------------------------------------------------------------------------

# Each tuning source steps by +LOAD_STEP in one run and by -LOAD_STEP in its
# twin, vp first and vint later. The difference of the two runs' charges
# cancels the drift of the coupled varactor nodes, which settle through
# 240 kohm over hundreds of ns.
LOAD_STEP = 0.02
LOAD_EDGE = 20e-12
LOAD_VP_TIME = SETTLE + WINDOW
LOAD_VINT_TIME = LOAD_VP_TIME + 1.5e-9
LOAD_STOP = LOAD_VINT_TIME + 1.5e-9


def step_source(level, step, at):
    return f"pwl(0 {level} {at:.6e} {level} {at + LOAD_EDGE:.6e} {level + step:.6f})"


def load_jobs(corner, code, vint, vp):
    jobs = []
    for sign, label in ((1, "up"), (-1, "down")):
        name = f"load_{code:02d}_{label}"
        body = source_lines(code, vint, vp,
                            vint_source=step_source(vint, sign * LOAD_STEP, LOAD_VINT_TIME),
                            vp_source=step_source(vp, sign * LOAD_STEP, LOAD_VP_TIME))
        body += stage_lines(corner) + ["* start-up kick", KICK]
        body += control_lines(LOAD_STOP, f"{name}.txt", ["dd", "i(vvp)", "i(vvint)"])
        jobs.append((name, spice.deck(corner, f"tuning loads at code {code}, step {label}", "\n".join(body))))
    return jobs


def load_charges(time, dd, vp_current, vint_current):
    """Charge into vp and into vint across their steps, in coulombs."""
    period = 1 / running(time, dd, SETTLE, LOAD_VP_TIME)
    # ngspice counts a source's current from its positive node through the
    # source, so the charge a source delivers is minus the integral.
    into_vp = -measure.delivered_charge(time, vp_current, LOAD_VP_TIME, LOAD_VINT_TIME, period)
    into_vint = -measure.delivered_charge(time, vint_current, LOAD_VINT_TIME, time[-1], period)
    return into_vp, into_vint


def load_capacitances(up, down, step=LOAD_STEP):
    """{"c_vp": F, "c_vint": F} from the charges of the up and down runs."""
    c_vp = (up[0] - down[0]) / (2 * step)
    c_vint = (up[1] - down[1]) / (2 * step)
    if not (c_vp > 0 and c_vint > 0):
        raise measure.MeasureError(f"a tuning node shows no capacitance (vp {c_vp:.3e} F, vint {c_vint:.3e} F)")
    return {"c_vp": c_vp, "c_vint": c_vint}


def read_loads(folder, jobs):
    charges = []
    for name, _ in jobs:
        data = spice.table(folder / f"{name}.txt", ["time", "dd", "i(vvp)", "i(vvint)"])
        charges.append(load_charges(data["time"], data["dd"], data["i(vvp)"], data["i(vvint)"]))
    return load_capacitances(*charges)


def tuning_loads(corner, folder, code, vint, vp):
    """Capacitance at vp and at vint of the running, loaded oscillator at one point."""
    jobs = load_jobs(corner, code, vint, vp)
    spice.run_many(jobs, folder)
    return read_loads(folder, jobs)


# ------------------------------------------------------------------------------
# Converter rail current
# ------------------------------------------------------------------------------

def rail_job(corner, code, vint, vp):
    name = f"rail_{code:02d}"
    body = source_lines(code, vint, vp) + stage_lines(corner, sense_rail=True) + ["* start-up kick", KICK]
    body += control_lines(SETTLE + WINDOW, f"{name}.txt", ["dd", "divided", "i(vsense)"],
                          lets=["let divided = v(i_p) - v(i_n)"])
    return name, spice.deck(corner, f"converter rail current at code {code}", "\n".join(body))


def read_rail(folder, name):
    data = spice.table(folder / f"{name}.txt", ["time", "dd", "divided", "i(vsense)"])
    running(data["time"], data["dd"], SETTLE, SETTLE + WINDOW)
    edges = measure.crossings(data["time"], data["divided"], 0.0, "rise")
    edges = edges[(edges >= SETTLE) & (edges <= SETTLE + WINDOW)]
    current = measure.cycle_mean(data["time"], data["i(vsense)"], edges)
    if current <= 0:
        raise measure.MeasureError(f"the converters draw {current:.3e} A from vdd_clk")
    return current


def rail_current(corner, folder, code, vint, vp):
    """Mean current from vdd_clk into the six converters, over whole divided cycles."""
    name, text = rail_job(corner, code, vint, vp)
    spice.run(text, folder, name)
    return read_rail(folder, name)


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

# The window opens well after SETTLE. At ff the swing is steady from 6 ns,
# but the frequency still moves by about 1 MHz over the next 20 ns, and a
# window from 6 ns read the pushing 16 % low against a twin run without
# ripple. The amplitude check spans whole ripple periods, so each of its
# halves holds one period and the ripple's own AM cancels between them.
# The run goes on by PUSH_MARGIN, so the rising edges still span
# PUSH_PERIODS of the tone. One run costs 3 to 4 CPU-minutes.
PUSH_SETTLE  = 25e-9
PUSH_PERIODS = 2
PUSH_MARGIN  = 1e-9
SUPPLY_ERROR = 1e-3

# ripple.py reaches this module through tencycles and closedloop, so the
# pushing functions import it when they are called, not at load time.


def ripple_source_lines(code, vint, vp):
    """The corner's vdd with the ripple tone, and logic levels taken from it."""
    from . import ripple

    lines = [
        DECK_OPTIONS,
        "vsupply vdd_quiet 0 {vdd}",
        f"vripple vdd vdd_quiet sin(0 {ripple.RIPPLE_PP / 2:.6g} {ripple.TONE:.6g} 0 0 0)",
        "* enables and bank bits come from logic on the same rippled vdd",
        "ven en vdd 0",
        "vvcoen vco_en vdd 0",
        f"vvint vint 0 {vint}",
        f"vvp vp 0 {vp}",
    ]
    lines += [f"vband{5 - index} band{5 - index} {'vdd' if bit else '0'} 0" for index, bit in enumerate(bands(code))]
    return lines


def push_jobs(corner, code, vint, vp):
    from . import ripple

    name = f"push_{code:02d}"
    body = ripple_source_lines(code, vint, vp) + stage_lines(corner) + ["* start-up kick", KICK]
    stop = PUSH_SETTLE + PUSH_PERIODS / ripple.TONE + PUSH_MARGIN
    body += control_lines(stop, f"{name}.txt", ["dd", "v(vdd)"])
    title = f"supply pushing at code {code}, {ripple.RIPPLE_PP * 1e3:.0f} mV pp at {ripple.TONE / 1e6:.0f} MHz on vdd"
    return [(name, spice.deck(corner, title, "\n".join(body)))]


def pushing_from(time, dd, supply, vdd, start=PUSH_SETTLE):
    """Complex pushing in Hz/V at the ripple tone, from the run after start.

    The result is F / V, where vdd - vdd0 = Re{V exp(j w t)} and the
    frequency less its mean is Re{F exp(j w t)}. A positive real part means
    the frequency rises with vdd, in phase with it.
    """
    from . import ripple

    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    span = PUSH_PERIODS / ripple.TONE
    if time.size < 2 or time[-1] < start + span:
        raise measure.MeasureError(f"the run stops before {PUSH_PERIODS} ripple periods after {start * 1e9:.1f} ns")

    # supply tone
    window = time >= start
    mean = float(np.mean(supply[window]))
    if abs(mean - vdd) > SUPPLY_ERROR:
        raise measure.MeasureError(f"the supply averages {mean:.4f} V, not the corner's {vdd:.4f} V")
    voltage = ripple.tone_phasor(time[window], supply[window])
    if abs(abs(voltage) - ripple.RIPPLE_PP / 2) > SUPPLY_ERROR:
        raise measure.MeasureError(f"the supply carries {abs(voltage) * 1e3:.2f} mV at the tone, "
                                   f"not {ripple.RIPPLE_PP / 2 * 1e3:.1f} mV")

    # The frequency still settles by about 2 MHz over the window at tt, as
    # the bias nodes behind 240 kohm follow the swing, so the tone is fitted
    # to cycle frequencies with an offset and a ramp. A fit to edge times,
    # whose drift term is only a frequency offset, took part of the ramp for
    # the tone and read 78 MHz/V against 110 MHz/V at tt.
    running(time, dd, start, start + span)
    edges = measure.crossings(time, dd, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} rising edges after {start * 1e9:.1f} ns")
    # a missing or extra edge raises
    ripple.edge_deviations(edges, float(np.mean(np.diff(edges))))
    middles = (edges[1:] + edges[:-1]) / 2
    frequency = ripple.tone_phasor(middles, 1 / np.diff(edges))
    return ripple.transfer(frequency, voltage)


def read_pushing(folder, jobs, vdd):
    (name, _), = jobs
    data = spice.table(folder / f"{name}.txt", ["time", "dd", "v(vdd)"])
    return pushing_from(data["time"], data["dd"], data["v(vdd)"], vdd)


def pushing(corner, folder, code, vint, vp):
    """Complex pushing in Hz/V at 20 MHz, loaded, with the rail and divider in place.

    One run with 30 mV pp at 20 MHz on vdd and on the logic levels. A
    positive real part means the frequency rises with vdd, in phase with it.
    """
    jobs = push_jobs(corner, code, vint, vp)
    spice.run_many(jobs, folder)
    return read_pushing(folder, jobs, corner.vdd)


# ------------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------------

# The oscillator starts from a seeded noise current across the drains with
# the thermal noise of the tank's loss (about 1.5 kohm at coil_q 11). A kick
# of tens of mV would shorten the start-up by several growth time constants.
NOISE_OHMS = 1500
NOISE_STEP = 10e-12
BOLTZMANN = 1.380649e-23

ENABLE_TIME = 2e-9
ENABLE_EDGE = 50e-12
ENABLE_OHMS = 200
# The slowest start-up seen, at ss, settled 37 ns after the enable edge.
STARTUP_STOP = 60e-9
# The noise stops 45 ns after the enable, once the swing has grown, because
# every point of its PWL is a breakpoint. Stopping it there took 25 % off the
# start-up run at tt and moved its start-up time from 31.39 ns to 31.14 ns
# (the CI run of commit c30b56d's deck).
STARTUP_NOISE = 45e-9
STARTUP_FINAL = 4e-9
STARTUP_TOLERANCE = 0.10


def noise_source(corner, stop):
    seed = int(corner.seed) if corner.seed.strip().isdigit() else 1
    generator = np.random.default_rng(seed)
    sigma = math.sqrt(4 * BOLTZMANN * (corner.temp + 273.15) / NOISE_OHMS / (2 * NOISE_STEP))
    times = np.arange(int(round(stop / NOISE_STEP)) + 1) * NOISE_STEP
    values = generator.normal(0.0, sigma, times.size)
    pairs = [f"{time:.4e} {value:.4e}" for time, value in zip(times, values)]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "inoise d_p d_n pwl(\n+ " + "\n+ ".join(rows) + " )"


def startup_job(corner, code, vint, vp, probes=()):
    name = f"startup_{code:02d}"
    stop = ENABLE_TIME + STARTUP_STOP
    body = source_lines(code, vint, vp, enable=False)
    body += [f"vensource vco_en_source 0 pwl(0 0 {ENABLE_TIME:.4e} 0 {ENABLE_TIME + ENABLE_EDGE:.4e} {{vdd}})",
             f"renable vco_en_source vco_en {ENABLE_OHMS}",
             "cwire_enable vco_en 0 20f"]
    body += stage_lines(corner) + ["* tank noise", noise_source(corner, ENABLE_TIME + STARTUP_NOISE)]
    body += control_lines(stop, f"{name}.txt", ["dd"] + [f"v({node})" for node in probes])
    return name, spice.deck(corner, f"oscillator start-up at code {code}", "\n".join(body))


def startup_from(time, dd):
    """Time from the enable's mid-edge until the swing stays within 10 % of its final value."""
    stop = float(time[-1])
    final = measure.steady_amplitude(time, dd, stop - STARTUP_FINAL, stop, AMPLITUDE_FLOOR, AMPLITUDE_CHANGE)
    middles, amplitudes = measure.cycle_amplitudes(time, dd, 0.0, start=ENABLE_TIME)
    settled = measure.settling_time(middles, amplitudes, final, STARTUP_TOLERANCE)
    return settled - (ENABLE_TIME + ENABLE_EDGE / 2)


def read_startup(folder, name):
    data = spice.table(folder / f"{name}.txt", ["time", "dd"])
    return startup_from(data["time"], data["dd"])


def startup_time(corner, folder, code, vint, vp):
    """Seconds from the oscillator's enable rising to its swing within 10 % of final, bias on."""
    name, text = startup_job(corner, code, vint, vp)
    spice.run(text, folder, name)
    return read_startup(folder, name)
