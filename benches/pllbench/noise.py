# ------------------------------------------------------------------------------
# noise.py : device noise and sensitivities for the jitter estimate
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from . import measure, netlist, oscillator, spice
from .loopconst import VCLK_SHARE

# ngspice has no periodic noise analysis, and its devices make no noise in a
# transient. Every figure here is therefore an estimate, formed from small-signal
# noise at fixed operating points and from simulated sensitivities.

BOLTZMANN = 1.380649e-23
CARRIER = 4.0e9
REFERENCE = 125e6

FREQUENCIES = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
IMPEDANCE_POINTS = {"1mhz": 1e6, "4mhz": 4e6, "25mhz": 25e6}

PUMP_OUTPUT = 0.9
PUMP_DRIVE_OHMS = 200
TIE_OPEN_OHMS = 1e12
TIE_CLOSED_OHMS = 1

NOISE_INPUT = ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k"]


class NoiseError(measure.MeasureError):
    """Noise data that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def instance(corner, cell, name, nodes):
    """An instance line built from the cell's own port order in the netlist."""
    ports = netlist.ports(corner.netlist.read_text(), cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise netlist.NetlistError(f"{cell} has ports this bench does not connect: {', '.join(missing)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def require_node(corner, cell, node):
    """Raise unless node is a net inside cell, so that a tie to it cannot dangle."""
    table = netlist.subcircuits(corner.netlist.read_text())
    if cell not in table:
        raise netlist.NetlistError(f"no subcircuit {cell}")
    for line in table[cell][1]:
        if node in [word.lower() for word in line.split()[1:] if "=" not in word]:
            return
    raise netlist.NetlistError(f"{cell} has no net {node}")


def noise_lines(output, table, start, stop, points=1):
    """A noise analysis of v(output) written with every generator to table (V^2/Hz).

    A sweep leaves its integrated noise as the current plot, so the densities
    are one plot back. A single frequency makes no integrated plot.
    """
    return ["set sqrnoise",
            f"noise v({output}) vnoisein dec {points} {start:.6e} {stop:.6e} 1",
            "setplot previous",
            f"wrdata {table} all"]


def read_noise(path, tolerated=None):
    """(frequencies, total, {generator: density}) of a table from noise_lines.

    A generator is a vector that no other vector extends, so a device's own
    total is not counted twice. The generators must add up to the total.
    Only generators matching the pattern tolerated may be negative or nan,
    and the total then leaves them out.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise spice.SimulationError(f"{path} was not written") from error
    if data.size == 0 or len(names) != data.shape[1]:
        raise NoiseError(f"{path} is empty or its columns do not match its names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise NoiseError(f"{path} has no column {name}")
    vectors = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    generators = {name: columns[name] for name in vectors
                  if not any(other != name and other.startswith(name) and other[len(name)] in "._"
                             for other in vectors)}
    total = columns["onoise_spectrum"]
    bad = [name for name, value in generators.items() if not np.all(np.isfinite(value)) or np.any(value < 0)]
    if bad:
        if not tolerated or not all(re.search(tolerated, name) for name in bad):
            raise NoiseError(f"{path}: {bad[0]} is negative or not a number")
        generators = {name: value for name, value in generators.items() if name not in bad}
        total = sum(generators.values())
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise NoiseError(f"{path}: the total noise is not a positive number")
    summed = sum(generators.values()) if generators else np.zeros_like(total)
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise NoiseError(f"{path}: the generators do not add up to the total")
    return columns["frequency"], total, generators


def sparse(log):
    """The log of a noise run, after checking that KLU was not used, as it breaks .noise."""
    if re.search(r"(?im)^Using KLU", log) or not re.search(r"(?im)^Using SPARSE", log):
        raise spice.SimulationError("a noise run must use the sparse solver, not KLU")
    return log


def share(generators, pattern):
    """Summed density of the generators whose names match pattern."""
    found = re.compile(pattern)
    picked = [density for name, density in generators.items() if found.search(name)]
    return sum(picked) if picked else 0.0


def at(frequencies, density, frequency):
    """density at one analysed frequency; a frequency that was not analysed raises."""
    index = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6))[0]
    if index.size != 1:
        raise NoiseError(f"{frequency:g} Hz was not analysed")
    value = float(np.asarray(density)[index[0]]) if np.ndim(density) else float(density)
    if not math.isfinite(value):
        raise NoiseError(f"the density at {frequency:g} Hz is not a number")
    return value


def flicker_fit(low, low_density, high, high_density):
    """(white density, flicker corner in Hz) of S(f) = W (1 + fc / f) through two points."""
    values = (low, low_density, high, high_density)
    if not all(math.isfinite(value) for value in values) or not 0 < low < high:
        raise NoiseError("the fit needs two finite points at rising frequencies")
    if low_density <= 0 or high_density <= 0:
        raise NoiseError("a noise density must be positive")
    coefficient = (low_density - high_density) / (1 / low - 1 / high)
    white = high_density - coefficient / high
    if white <= 0:
        raise NoiseError("the flicker fit leaves no white floor")
    return white, max(coefficient, 0.0) / white


# ------------------------------------------------------------------------------
# Pumps
# ------------------------------------------------------------------------------

def bias_lines():
    """The bias cell with the next-stage stand-ins of its other outputs."""
    return ["xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
            oscillator.diode("cmldiode", "ib_cml"),
            oscillator.diode("vcodiode", "ib_vco"),
            "xbufdiode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.06 pd=25.38 ps=29.44"]


def pump_drive_lines(corner):
    """UP and DN off at the detector's levels on vdd_clk, through the drivers' resistance."""
    level = VCLK_SHARE * corner.vdd
    return ["vupd upd 0 0", f"vupbd upbd 0 {level:.4f}", "vdnd dnd 0 0", f"vdnbd dnbd 0 {level:.4f}",
            f"rup upd up {PUMP_DRIVE_OHMS}", f"rupb upbd up_b {PUMP_DRIVE_OHMS}",
            f"rdn dnd dn {PUMP_DRIVE_OHMS}", f"rdnb dnbd dn_b {PUMP_DRIVE_OHMS}"]


def pump_deck(corner):
    level = VCLK_SHARE * corner.vdd
    for node in ("xp", "xi"):
        require_node(corner, "cp", node)
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *bias_lines(),
        "* detector levels on vdd_clk through the drivers' resistance",
        *pump_drive_lines(corner),
        instance(corner, "cp", "xcp", {"vdd": "vdd", "vss": "0", "en": "en", "up": "up", "up_b": "up_b",
                                       "dn": "dn", "dn_b": "dn_b", "ib_cp": "ib_cp",
                                       "out_p": "out_p", "out_i": "out_i"}),
        "* outputs held, their currents read as voltages",
        f"vop out_p 0 {PUMP_OUTPUT}", f"voi out_i 0 {PUMP_OUTPUT}",
        "hsensep sensep 0 vop 1", "hsensei sensei 0 voi 1",
        "* UP source gates, tied once the replica loops have settled",
        "vtiep tiep 0 0", f"rtiep tiep xcp.xp {TIE_OPEN_OHMS:g}",
        "vtiei tiei 0 0", f"rtiei tiei xcp.xi {TIE_OPEN_OHMS:g}",
        *NOISE_INPUT,
        ".option sparse",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "op",
        "let gatep = v(xcp.xp)", "let gatei = v(xcp.xi)",
        "alter vtiep dc = $&gatep", "alter vtiei dc = $&gatei",
        f"alter rtiep = {TIE_CLOSED_OHMS}", f"alter rtiei = {TIE_CLOSED_OHMS}",
        "* UP alone",
        f"alter vupd dc = {level:.4f}", "alter vupbd dc = 0",
        "op",
        "let upp = i(vop)", "let upi = i(voi)",
        "echo \"p_up_a = $&upp\"", "echo \"i_up_a = $&upi\"",
        "* DN alone",
        "alter vupd dc = 0", f"alter vupbd dc = {level:.4f}",
        f"alter vdnd dc = {level:.4f}", "alter vdnbd dc = 0",
        "op",
        "let dnp = -i(vop)", "let dni = -i(voi)",
        "echo \"p_dn_a = $&dnp\"", "echo \"i_dn_a = $&dni\"",
        "* both on",
        f"alter vupd dc = {level:.4f}", "alter vupbd dc = 0",
        *noise_lines("sensep", "pump_p.txt", min(FREQUENCIES.values()), max(FREQUENCIES.values())),
        *noise_lines("sensei", "pump_i.txt", min(FREQUENCIES.values()), max(FREQUENCIES.values())),
        ".endc",
    ]
    return spice.deck(corner, "pump output noise, UP and DN both on", "\n".join(body))


def pump_figures(folder, log):
    """The dictionary of pump_noise from a finished run."""
    figures = spice.measures(log, ["p_up_a", "p_dn_a", "i_up_a", "i_dn_a"])
    for name, value in figures.items():
        if not value > 0:
            raise NoiseError(f"{name} is {value:g}, so the pump is not conducting")
    for pump in ("p", "i"):
        frequencies, total, generators = read_noise(folder / f"pump_{pump}.txt")
        bias = share(generators, r"[._]xbias\.")
        for label, frequency in FREQUENCIES.items():
            figures[f"{pump}_density_{label}"] = at(frequencies, total, frequency)
            figures[f"{pump}_bias_density_{label}"] = at(frequencies, bias, frequency) if np.ndim(bias) else 0.0
        white, corner_hz = flicker_fit(FREQUENCIES["10khz"], figures[f"{pump}_density_10khz"],
                                       FREQUENCIES["10mhz"], figures[f"{pump}_density_10mhz"])
        figures[f"{pump}_white_density"] = white
        figures[f"{pump}_flicker_corner_hz"] = corner_hz
    return figures


def pump_noise(corner, folder):
    """Output current noise of each pump with UP and DN both on, outputs at 0.9 V.

    Keys, p for the proportional pump and i for the integral pump:
      {p,i}_up_a, {p,i}_dn_a                UP and DN currents (A), each alone
      {p,i}_density_{10khz..10mhz}          output current noise (A^2/Hz)
      {p,i}_bias_density_{10khz..10mhz}     the part from the bias cell (A^2/Hz)
      {p,i}_white_density, {p,i}_flicker_corner_hz
                                            S(f) = W (1 + fc / f) through 10 kHz and 10 MHz
    The densities hold while both pumps are on. The caller scales them by the
    on-time fraction at lock. The UP source gate is tied at the value its
    replica loop settles to with both pumps off, as the 4 pF gate hold keeps
    it through a short pulse, so the replica amplifier's own noise is left out.
    """
    folder = Path(folder)
    log = sparse(spice.run(pump_deck(corner), folder, "pump_noise"))
    return pump_figures(folder, log)


# ------------------------------------------------------------------------------
# Filter and references
# ------------------------------------------------------------------------------

def filter_deck(corner):
    low, high = min(FREQUENCIES.values()), max(FREQUENCIES.values())
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *bias_lines()[:1],
        oscillator.diode("cpdiode", "ib_cp"),
        *bias_lines()[1:],
        "* hold closed, preset on, so vint has its DC path through vmid",
        "vhold hold 0 0",
        "vpreset preset 0 {vdd}",
        instance(corner, "lpf", "xlpf", {"vdd": "vdd", "vss": "0", "out_p": "vp", "out_i": "out_i",
                                         "vref": "vref", "vmid": "vmid", "hold": "hold", "preset": "preset",
                                         "vp": "vp", "vint": "vint"}),
        "* test current into vref for its impedance",
        "iinject 0 vref dc 0 ac 0",
        *NOISE_INPUT,
        ".option sparse",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        *noise_lines("vp", "filter_vp.txt", low, high),
        *noise_lines("vref", "filter_vref.txt", low, high),
        *noise_lines("vgate", "filter_vgate.txt", low, high),
        "alter iinject acmag = 1",
    ]
    for label, frequency in IMPEDANCE_POINTS.items():
        body += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                 "let zref = mag(v(vref))",
                 f"echo \"zref_ohm_{label} = $&zref\""]
    body += [".endc"]
    return spice.deck(corner, "filter and reference noise at vp", "\n".join(body))


def filter_figures(folder, log):
    """The dictionary of filter_noise from a finished run."""
    figures = spice.measures(log, [f"zref_ohm_{label}" for label in IMPEDANCE_POINTS])
    for name, value in figures.items():
        if not value > 0:
            raise NoiseError(f"{name} is {value:g}")
    for node in ("vp", "vref", "vgate"):
        frequencies, total, generators = read_noise(folder / f"filter_{node}.txt")
        for label, frequency in FREQUENCIES.items():
            figures[f"{node}_density_{label}"] = at(frequencies, total, frequency)
        if node == "vp":
            resistor = share(generators, r"[._]xlpf\.xr1\.")
            if not np.ndim(resistor):
                raise NoiseError("no generator of the filter resistor was found")
            for label, frequency in FREQUENCIES.items():
                figures[f"vp_resistor_density_{label}"] = at(frequencies, resistor, frequency)
    return figures


def filter_noise(corner, folder):
    """Voltage noise at vp from the filter resistor, vref and the bias cell.

    Keys:
      vp_density_{10khz..10mhz}            noise at vp (V^2/Hz)
      vp_resistor_density_{10khz..10mhz}   the part from the filter resistor (V^2/Hz)
      vref_density_{...}, vgate_density_{...}
                                           noise at vref and vgate themselves (V^2/Hz)
      zref_ohm_{1mhz,4mhz,25mhz}           magnitude of vref's output impedance (ohm)
    Both pumps are left out, as they are off between comparisons. vp carries
    the filter's own bypass and wire but not the varactors, so the model adds
    the oscillator's load on vp itself.
    """
    folder = Path(folder)
    log = sparse(spice.run(filter_deck(corner), folder, "filter_noise"))
    return filter_figures(folder, log)


def vref_noise(corner, folder):
    """The figures of filter_noise, under the name the model calls."""
    return filter_noise(corner, folder)


# ------------------------------------------------------------------------------
# Oscillator impulse sensitivity
# ------------------------------------------------------------------------------

# Kicked nodes, the net in each copy, and how many like it the core holds.
# d_n and g_n carry the same sensitivity and noise half a cycle later.
KICKED = {
    "drain": ("d_p", 2),
    "gate":  ("g_p", 2),
    "tail":  ("xvco.tail", 1),
}
KICK_CHARGE = {"drain": 5e-15, "gate": 5e-15, "tail": 2e-15}
KICK_WIDTH = 1e-12
KICKS = 20
KICK_CYCLES = 3.5
ISF_STEP = 2.5e-12
ISF_SETTLE = 2.5e-9

# Step and kick count
# ISF_STEP and KICKS were set from the runs below, at tt with code 32,
# vint 0.85 V and vp 0.9 V. The osc bench's deck moved the divider from vdd
# to vdd_clk between the two groups, so each group is compared with its own
# first run at 1.25 ps and 24 kicks. The rms columns give the change of the
# normalised ISF rms. The dc lies near zero, so its change is given as a share
# of the same node's rms. CPU is that of the whole oscillator_noise call.
#
#   run                                        rms change (%)          dc change (% of rms)   L change (dB)         CPU
#                                              drain   gate   tail     drain   gate   tail    100k    1M     10M    (s)
#   divider on vdd
#   1.25 ps, 24 kicks, 4 copies in one run      0.0     0.0    0.0      0.0    0.0    0.0     0.00   0.00   0.00   1006
#   5 ps, 20 kicks, twin in a run of its own  +20.3   +61.6 +299.0    +18.2  +25.6  +83.9   +13.02 +12.80 +11.06    322
#   5 ps, 20 kicks, twin in each run           +0.9    -0.3   -6.8     +0.6   -2.4   -0.3    +0.13  +0.12  +0.04    342
#   divider on vdd_clk
#   1.25 ps, 24 kicks, twin in each run         0.0     0.0    0.0      0.0    0.0    0.0     0.00   0.00   0.00   1117
#   5 ps, 20 kicks, twin in each run, trtol 7  -0.8   +20.5   -7.7     +0.1   +5.8   -0.5    +0.11  +0.11  +0.13    344
#   6.25 ps, 20 kicks, twin in each run        -1.1    -2.9   -9.6     -0.6   +1.8   -0.8    +0.14  +0.12  -0.01    363
#   5 ps, 24 kicks, twin in each run           -0.2    -0.1   -7.3     +0.1   +1.5   -0.6    +0.06  +0.05  -0.03    456
#   2.5 ps, 20 kicks, twin in each run         +0.1    +0.4   -1.9      0.0   +4.6   +0.1    +0.10  +0.09  +0.04    575
#
# The runs at 1.25 ps gave -75.21 and -75.26 dBc/Hz at 100 kHz. At 5 ps the
# tail's rms moves by 7 % with either kick count, while L stays within
# 0.13 dB, so 2.5 ps is the coarsest step tried that keeps every figure
# within 5 %. The 6.25 ps run took no less CPU than those at 5 ps.

# The phase after a kick is read over the last 1.5 cycles before the next
# one. The amplitude has recovered to within about 2 % of the phase step by then.
READ_FROM = 2.0

# Kick spacing and settling
# The runs above kicked every 4 cycles and read from 2.5 cycles. Re-reading the
# tt runs of those settings over 2.0 to 3.5 cycles after each kick moved the
# ISF rms by 1.1 % at most, the dc by 0.7 % of the rms and L by 0.16 dB, so
# kicks now come every 3.5 cycles. The twin's swing at tt was within 0.03 % of
# its 4 ns value from 2 ns on, so the first kick follows 2.5 ns of settling.
# Together these take about a sixth off each run. A tt run at these settings,
# read with the earlier run's device noise, gave the ISF rms within 1.3 % and
# L within 0.23 dB of the runs at 4 cycles.
TWIN_SPREAD = 1e-3
BIAS_POINTS = 8


def copy_lines(corner, code, vint, vp):
    """The loaded oscillator deck of the osc bench as one subcircuit, so that it can be repeated."""
    lines = oscillator.source_lines(code, vint, vp) + oscillator.stage_lines(corner) + [oscillator.KICK]
    return [".subckt oscillatorcopy"] + [line for line in lines if not line.startswith(".")] + [
        ".ends oscillatorcopy"]


def kick_charges(charge, count):
    """Kicks alternate in sign. Kicks of one sign pile charge on the gates'
    centre tap, whose RC feed holds it for microseconds, and the frequency
    then walks away from the twin's."""
    return charge * (1 - 2 * (np.arange(count) % 2))


def kick_source(name, node, charge, times):
    points = ["0 0"]
    for start, each in zip(times, kick_charges(charge, len(times))):
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH:.6e} {each / KICK_WIDTH:.6e}",
                   f"{start + 2 * KICK_WIDTH:.6e} 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"ik{name} 0 x{name}.{node} pwl(\n+ " + "\n+ ".join(rows) + " )"


def isf_deck(corner, code, vint, vp, stop, times, table, step=ISF_STEP, kicked=None):
    """The unkicked twin, and beside it the copy kicked at node kicked unless that is None."""
    body = copy_lines(corner, code, vint, vp) + ["xtwin oscillatorcopy"]
    vectors = ["ddtwin"] + [f"v(xtwin.{node})" for node in ("d_p", "d_n", "g_p", "g_n", "xvco.tail")]
    lets = ["let ddtwin = v(xtwin.d_p) - v(xtwin.d_n)"]
    if kicked:
        node = KICKED[kicked][0]
        body += [f"x{kicked} oscillatorcopy", kick_source(kicked, node, KICK_CHARGE[kicked], times)]
        lets.append(f"let dd{kicked} = v(x{kicked}.d_p) - v(x{kicked}.d_n)")
        vectors += [f"dd{kicked}", f"v(x{kicked}.{node})"]
    body += [".option method=trap trtol=1 noopiter",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", *lets,
             f"wrdata {table} {' '.join(vectors)}", ".endc"]
    title = f"impulse sensitivity at code {code}, vint {vint} V, vp {vp} V, {kicked or 'no'} kicks"
    return spice.deck(corner, title, "\n".join(body)), vectors


def period_and_edge(time, dd, start):
    """Mean period after start, and the last rising crossing before start."""
    edges = measure.crossings(time, dd, 0.0, "rise")
    later = edges[edges >= start]
    earlier = edges[edges < start]
    if later.size < 3 or earlier.size < 1:
        raise NoiseError("too few oscillator cycles around the first kick")
    return float(np.mean(np.diff(later))), float(earlier[-1])


def kick_times(edge, period, kicks=KICKS, cycles=KICK_CYCLES):
    """Kick k lands k/kicks of a cycle after a rising crossing, cycles + 1/kicks apart."""
    return [edge + period * (1 + k * cycles + k / kicks) for k in range(kicks)]


def phase_track(time, reference, kicked, period, start=0.0):
    """(times, phase in rad) of the kicked copy against its twin, from every zero crossing after start.

    A later crossing is a phase lag, so it reads negative. The twin's
    crossings in the last half period are left out, because a run that ends
    just after one of them can end just before the copy's.
    """
    times, phases = [], []
    stop = time[-1] - period / 2
    for edge in ("rise", "fall"):
        twin = measure.crossings(time, reference, 0.0, edge)
        copy = measure.crossings(time, kicked, 0.0, edge)
        twin = twin[(twin > start) & (twin < stop)]
        copy = copy[copy > start][:twin.size]
        if twin.size != copy.size or twin.size == 0:
            raise NoiseError("the kicked copy and its twin do not cross zero equally often")
        shift = copy - twin
        if np.max(np.abs(shift)) > period / 4:
            raise NoiseError("a kick moved the phase by more than a quarter cycle")
        times.append(twin)
        phases.append(-2 * math.pi * shift / period)
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(phases)[order]


def phase_steps(times, phases, kicks, period, read_from=READ_FROM):
    """Phase step of each kick, with any slow drift removed.

    Each kick's step is the difference at the kick of two straight lines,
    fitted to the readings before it and to those after it once it has settled.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.shape != phases.shape or not np.all(np.isfinite(phases)):
        raise NoiseError("the phase readings are garbled")
    kicks = list(kicks)
    windows = [(kicks[0] - (KICK_CYCLES - read_from) * period - 0.05 * period, kicks[0] - 0.05 * period)]
    for index, kick in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < len(kicks) else kick + KICK_CYCLES * period
        windows.append((kick + read_from * period, stop - 0.05 * period))
    lines = []
    for start, stop in windows:
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"fewer than two phase readings between {start:.4e} s and {stop:.4e} s")
        lines.append(np.polyfit(times[inside], phases[inside], 1))
    return np.array([np.polyval(lines[index + 1], kick) - np.polyval(lines[index], kick)
                     for index, kick in enumerate(kicks)])


def kick_phases(kicks, edges, period):
    """Phase in rad of each kick after the twin's last rising crossing before it."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for kick in kicks:
        before = edges[edges <= kick]
        if before.size == 0:
            raise NoiseError("a kick comes before the twin's first rising crossing")
        found.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(found)


def cycle_weights(phases):
    """Weights that average a periodic function sampled at the given phases over one cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 4 or not np.all(np.isfinite(phases)):
        raise NoiseError("at least four finite phases are needed for a cycle average")
    order = np.argsort(phases)
    sorted_phases = phases[order]
    gaps = np.diff(np.concatenate([sorted_phases, [sorted_phases[0] + 2 * math.pi]]))
    if np.any(gaps <= 0) or np.max(gaps) > 2 * math.pi / 3:
        raise NoiseError("the phases do not cover the cycle")
    weights = np.empty_like(phases)
    weights[order] = (gaps + np.roll(gaps, 1)) / (4 * math.pi)
    return weights


def periodic_interpolation(phases, values, at_phases):
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 2 * math.pi, phases[order], phases[order] + 2 * math.pi])
    y = np.tile(np.asarray(values, dtype=float)[order], 3)
    return np.interp(np.asarray(at_phases, dtype=float) % (2 * math.pi), x, y)


def isf_summary(phases, sensitivity):
    """(rms, dc) over one cycle of a sensitivity sampled at irregular phases."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    if not np.all(np.isfinite(sensitivity)):
        raise NoiseError("a sensitivity is not a number")
    weights = cycle_weights(phases)
    return math.sqrt(float(np.sum(weights * sensitivity ** 2))), float(np.sum(weights * sensitivity))


def phase_noise_density(offset, sensitivity_phases, sensitivity, noise_phases, white, flicker, count=1):
    """Hajimiri's L(offset), as a ratio per Hz, from one node's sensitivity (rad/C) and noise (A^2/Hz).

    white and flicker are the node's densities at noise_phases. The white part
    is weighted by the sensitivity's square over the cycle, the flicker part by
    its mean, each with the noise's own shape over the cycle. count is the
    number of like nodes, taken as uncorrelated.
    """
    if not offset > 0 or count < 1:
        raise NoiseError("the offset must be positive and the node count at least one")
    white = periodic_interpolation(noise_phases, white, sensitivity_phases)
    flicker = periodic_interpolation(noise_phases, flicker, sensitivity_phases)
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise NoiseError("a noise density is negative or not a number")
    weights = cycle_weights(sensitivity_phases)
    sensitivity = np.asarray(sensitivity, dtype=float)
    thermal = float(np.sum(weights * sensitivity ** 2 * white))
    upconverted = float(np.sum(weights * sensitivity * np.sqrt(flicker))) ** 2
    return count * (thermal + upconverted) / (2 * (2 * math.pi * offset) ** 2)


def dbc(density):
    if not (math.isfinite(density) and density > 0):
        raise NoiseError("the phase noise density is not positive")
    return 10 * math.log10(density)


# ------------------------------------------------------------------------------
# Oscillator device noise
# ------------------------------------------------------------------------------

HELD = {"d_p": "d_p", "d_n": "d_n", "g_p": "g_p", "g_n": "g_n", "tail": "xvco.tail"}
SENSED = {"drain": "d_p", "gate": "g_p", "tail": "tail"}


def on_switches(corner, code):
    """{device: (drain net, source net)} of every 5 V switch in vco whose band bit is high.

    The kit gives such a fully-on nfet_g5v0d10v5 a thermal noise that reads
    low, negative or nan, so these devices are handled apart.
    """
    ports, body = netlist.subcircuits(corner.netlist.read_text())["vco"]
    outer = dict(zip(ports, oscillator.connections(corner)[0]))
    high = {f"band{5 - index}" for index, bit in enumerate(oscillator.bands(code)) if bit}
    found = {}
    for line in body:
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) == 6 and words[5] == "sky130_fd_pr__nfet_g5v0d10v5" and words[2] in high:
            found[words[0]] = tuple(outer.get(node, f"xvco.{node}") for node in (words[1], words[3]))
    return found


def bias_point_deck(corner, code, vint, vp, voltages, name, switches):
    body = [line for line in oscillator.source_lines(code, vint, vp) if not line.startswith(".")]
    body += oscillator.stage_lines(corner, loaded=False)
    body += ["* nodes held at their voltages at this point of the cycle"]
    body += [f"vhold_{key} {node} 0 {voltages[key]:.6f}" for key, node in HELD.items()]
    body += [f"hsense_{kicked} sense_{kicked} 0 vhold_{SENSED[kicked]} 1" for kicked in KICKED]
    body += [f"iswitch_{device} {drain} {source} dc 0 ac 0" for device, (drain, source) in switches.items()]
    # Start the operating point from gmin stepping. A plain Newton start with
    # the coils shorting the held nodes overflows the varactor model's cosh.
    body += NOISE_INPUT + [".option sparse noopiter", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for device in switches:
        body += [f"let gds = @m.xvco.{device}.msky130_fd_pr__nfet_g5v0d10v5[gds]",
                 f"echo \"gds_{device} = $&gds\""]
    low, high = min(OFFSETS.values()), max(OFFSETS.values())
    for kicked in KICKED:
        body += noise_lines(f"sense_{kicked}", f"{name}_{kicked}_low.txt", low, high)
        body += ["set sqrnoise", f"noise v(sense_{kicked}) vnoisein lin 1 {CARRIER:.6e} {CARRIER:.6e} 1",
                 f"wrdata {name}_{kicked}_carrier.txt all"]
    for device in switches:
        body += [f"alter iswitch_{device} acmag = 1", f"ac lin 1 {CARRIER:.6e} {CARRIER:.6e}"]
        for kicked in KICKED:
            body += [f"let transfer = mag(v(sense_{kicked}))^2",
                     f"echo \"transfer_{device}_{kicked} = $&transfer\""]
        body += [f"alter iswitch_{device} acmag = 0"]
    body += [".endc"]
    return spice.deck(corner, f"oscillator device noise, {name}", "\n".join(body))


def node_noise(folder, name, log, switches, kicked, temperature):
    """(white density at the carrier, {offset label: flicker density}) of one held node (A^2/Hz).

    The on switches' own generators are replaced by the channel's thermal
    noise at zero drain voltage, 4 k T gds, carried to the node by the
    transfer of a test current across the switch.
    """
    pattern = r"[._]xvco\.(" + "|".join(re.escape(device) for device in switches) + r")\." if switches else None
    frequencies, total, generators = read_noise(folder / f"{name}_{kicked}_carrier.txt", tolerated=pattern)
    kept = {key: value for key, value in generators.items() if not (pattern and re.search(pattern, key))}
    white = float(sum(value[0] for value in kept.values()))
    if switches:
        values = spice.measures(log, [f"gds_{device}" for device in switches]
                                + [f"transfer_{device}_{kicked}" for device in switches])
        for device in switches:
            white += 4 * BOLTZMANN * temperature * values[f"gds_{device}"] * values[f"transfer_{device}_{kicked}"]
    frequencies, total, generators = read_noise(folder / f"{name}_{kicked}_low.txt", tolerated=pattern)
    flicker_total = share(generators, r"[._]1overf$")
    flicker = {label: at(frequencies, flicker_total, offset) if np.ndim(flicker_total) else 0.0
               for label, offset in OFFSETS.items()}
    if not white > 0 or any(value < 0 for value in flicker.values()):
        raise NoiseError(f"{name}: the noise at {kicked} is not positive")
    return white, flicker


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def node_capacitance(time, twin, kicked, kicks, charges):
    """Least-squares ratio of each kick's charge to the voltage step it makes on the node.

    The step is the copy's difference from the twin just after the kick less
    the difference just before it, which the earlier kicks' phase shifts leave.
    """
    charges = np.broadcast_to(np.asarray(charges, dtype=float), (len(kicks),))
    difference = np.asarray(kicked, dtype=float) - np.asarray(twin, dtype=float)
    steps = []
    for kick in kicks:
        index = int(np.searchsorted(time, kick + 2 * KICK_WIDTH))
        if index >= time.size or kick < time[0]:
            raise NoiseError("a kick lies outside the run")
        steps.append(difference[index] - float(np.interp(kick, time, difference)))
    steps = np.array(steps)
    if not np.all(np.isfinite(steps)) or not np.sum(charges * steps) > 0:
        raise NoiseError("the kicks do not move their node with their sign")
    return float(np.sum(charges * steps) / np.sum(steps ** 2))


def check_twins(frequencies):
    """Raise unless the twins of the separate runs share one frequency to within TWIN_SPREAD."""
    values = np.array(list(frequencies.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise NoiseError("a twin has no frequency")
    if np.max(values) - np.min(values) > TWIN_SPREAD * np.min(values):
        raise NoiseError(f"the twins run from {np.min(values):.6e} Hz to {np.max(values):.6e} Hz")


def oscillator_noise(corner, folder, code, vint, vp, kicks=KICKS):
    """Impulse sensitivity, device noise and the phase noise estimate of the loaded oscillator.

    Keys, for each kicked node (drain d_p, gate g_p, tail):
      {node}_isf_rms, {node}_isf_dc       impulse sensitivity over one cycle, normalised
                                          by q_max = the node's capacitance to a fast
                                          kick times its amplitude
      {node}_qmax_c                       that q_max (C)
      {node}_white_density                white noise into the node at the carrier,
                                          mean over the cycle (A^2/Hz)
      {node}_flicker_density_{offset}     flicker noise into the node, mean over the cycle (A^2/Hz)
    and frequency_hz, the running frequency, and l_dbc_{100khz,1mhz,10mhz},
    the phase noise estimate scaled to a 4.0 GHz carrier (dBc/Hz).

    The oscillator is the osc bench's loaded deck, run as one transient for
    each kicked node, in parallel. Each run holds an unkicked twin and a copy
    that takes charge kicks of alternating sign (KICKS unless given), spread
    over one cycle and KICK_CYCLES cycles apart. Each kick's phase step is
    read against the twin. The device noise comes from .noise at BIAS_POINTS
    points of one cycle of the drain run's twin, with the core's nodes held at
    their voltages there and the divider and converters left out. The on bank
    switches' own thermal noise is replaced by 4 k T gds. The carrier scaling
    assumes the same time jitter at 4.0 GHz as at the running frequency.
    """
    folder = Path(folder)
    require_node(corner, "vco", "tail")
    temperature = corner.temp + 273.15

    # lead run for the period
    text, _ = isf_deck(corner, code, vint, vp, ISF_SETTLE + 1.5e-9, [], "isf_lead.txt", step=oscillator.STEP)
    spice.run(text, folder, "isf_lead")
    lead = spice.table(folder / "isf_lead.txt", ["time", "ddtwin"])
    lead_period, lead_edge = period_and_edge(lead["time"], lead["ddtwin"], ISF_SETTLE)

    # one process for each kicked copy
    # Keep the twin in the same run as its kicked copy. Two runs part in their
    # time steps after the first kick, and the integration's own phase error
    # then differs between them by as much as the phase steps being read.
    times = kick_times(lead_edge, lead_period, kicks)
    stop = times[-1] + (KICK_CYCLES + 1) * lead_period
    jobs, columns = [], {}
    for kicked in KICKED:
        text, columns[kicked] = isf_deck(corner, code, vint, vp, stop, times, f"isf_{kicked}.txt", step=ISF_STEP,
                                         kicked=kicked)
        jobs.append((f"isf_{kicked}", text))
    spice.run_many(jobs, folder)
    data = {kicked: spice.table(folder / f"isf_{kicked}.txt", ["time"] + columns[kicked]) for kicked in KICKED}

    figures, sensitivities, kick_phase, frequencies = {}, {}, {}, {}
    for name, (node, _) in KICKED.items():
        run = data[name]
        time, twin = run["time"], run["ddtwin"]
        measure.steady_amplitude(time, twin, ISF_SETTLE, stop, oscillator.AMPLITUDE_FLOOR,
                                 oscillator.AMPLITUDE_CHANGE)
        period, edge = period_and_edge(time, twin, times[0])
        kick_phase[name] = kick_phases(times, measure.crossings(time, twin, 0.0, "rise"), period)
        frequencies[name] = 1 / period

        charges = kick_charges(KICK_CHARGE[name], len(times))
        track = phase_track(time, twin, run[f"dd{name}"], period, start=ISF_SETTLE / 2)
        sensitivity = phase_steps(*track, times, period) / charges
        rms, dc = isf_summary(kick_phase[name], sensitivity)
        cycle = (time >= edge) & (time < edge + period)
        amplitude = float(np.ptp(run[f"v(xtwin.{node})"][cycle])) / 2
        capacitance = node_capacitance(time, run[f"v(xtwin.{node})"], run[f"v(x{name}.{node})"], times, charges)
        charge = capacitance * amplitude
        figures.update({f"{name}_isf_rms": rms * charge, f"{name}_isf_dc": dc * charge, f"{name}_qmax_c": charge})
        sensitivities[name] = sensitivity

    check_twins(frequencies)
    twin_data = data["drain"]
    time = twin_data["time"]
    period, edge = period_and_edge(time, twin_data["ddtwin"], times[0])
    figures["frequency_hz"] = 1 / period

    # device noise at points of one cycle
    switches = on_switches(corner, code)
    noise_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    jobs = []
    for index, phase in enumerate(noise_phases):
        moment = edge + phase / (2 * math.pi) * period
        voltages = {key: float(np.interp(moment, time, twin_data[f"v(xtwin.{node})"])) for key, node in HELD.items()}
        name = f"bias_point_{index}"
        jobs.append((name, bias_point_deck(corner, code, vint, vp, voltages, name, switches)))
    logs = [sparse(log) for log in spice.run_many(jobs, folder)]
    white = {name: [] for name in KICKED}
    flicker = {name: {label: [] for label in OFFSETS} for name in KICKED}
    for (name, _), log in zip(jobs, logs):
        for kicked in KICKED:
            node_white, node_flicker = node_noise(folder, name, log, switches, kicked, temperature)
            white[kicked].append(node_white)
            for label in OFFSETS:
                flicker[kicked][label].append(node_flicker[label])
    for kicked in KICKED:
        figures[f"{kicked}_white_density"] = float(np.mean(white[kicked]))
        for label in OFFSETS:
            figures[f"{kicked}_flicker_density_{label}"] = float(np.mean(flicker[kicked][label]))

    # Hajimiri's estimate, summed over the nodes
    scale = 20 * math.log10(CARRIER * period)
    for label, offset in OFFSETS.items():
        density = sum(phase_noise_density(offset, kick_phase[name], sensitivities[name], noise_phases,
                                          np.array(white[name]), np.array(flicker[name][label]), count)
                      for name, (_, count) in KICKED.items())
        figures[f"l_dbc_{label}"] = dbc(density) + scale
    return figures


# ------------------------------------------------------------------------------
# Detector and feedback path
# ------------------------------------------------------------------------------

# Nets whose edges carry a comparison, in path order, each inside its cell.
# The UP chain starts at ref and the DN chain at fb.
EDGE_NETS = {
    "feedback": [("cml2cmos", "xclkfb", "x_p"), ("cml2cmos", "xclkfb", "z"), ("cml2cmos", "xclkfb", "out"),
                 ("tspc_div16", "xtspc", "b_j8"), ("tspc_div16", "xtspc", "x8"), ("tspc_div16", "xtspc", "fb")],
    "detector": [("pfd", "xpfd", "yu"), ("pfd", "xpfd", "ut"), ("pfd", "xpfd", "ua1"), ("pfd", "xpfd", "ua2"),
                 ("pfd", "xpfd", "up"),
                 ("pfd", "xpfd", "yd"), ("pfd", "xpfd", "dt"), ("pfd", "xpfd", "da1"), ("pfd", "xpfd", "da2"),
                 ("pfd", "xpfd", "dn")],
}
PORT_NETS = {("cml2cmos", "out"): "clk_fb", ("tspc_div16", "fb"): "fb", ("pfd", "up"): "up", ("pfd", "dn"): "dn"}
# The CML stage swings a few hundred mV, the CMOS nets nearly the rail.
CML_NETS = {"xclkfb.x_p"}
CML_FLOOR = 0.1
EDGE_STEP = 5e-12
EDGE_STOP = 27e-9

# Edge step
# EDGE_STEP was set from the runs below at tt, each compared with the first.
# CPU is that of the whole detector_noise call. A single net's jitter moves by
# a few percent with the step, the group sums much less.
#
#   step      feedback (%)  detector (%)  total (%)  worst net (%)   CPU (s)
#   1.25 ps       0.0           0.0          0.0        0.0            141
#   2.5 ps        0.0          -0.3         -0.1       -5.2 (yu)        81
#   5 ps         +0.1          +2.1         +0.7       +7.3 (ut)        49
#
# A step of 4 ps stopped at 13 ns, on the reference's falling edge, with a
# time step too small, so a new step must be run at every corner before use.
# The 5 ps step ran through at ss and ff as well.

EDGE_WINDOW = 1e-9
ARM_TIME = 2e-9
DIVIDER_SWING = 0.5
DIVIDER_OHMS = 500
WHITE_FREQUENCY = 1e9


def edge_net(cell, instance_name, net):
    return PORT_NETS.get((cell, net), f"{instance_name}.{net}")


def edge_nets():
    return [edge_net(*entry) for group in EDGE_NETS.values() for entry in group]


def path_lines(corner):
    """Feedback converter, TSPC divider and detector with stand-ins for what drives and loads them."""
    divided = CARRIER / 2
    middle = corner.vdd - DIVIDER_SWING / 2
    return [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xrail vdd 0 vdd_clk clk_rail",
        "* CML divider stand-in, its swing through its load resistance",
        f"vdivp divp 0 sin({middle:.4f} {DIVIDER_SWING / 2:.4f} {divided:.6e} 0 0 0)",
        f"vdivn divn 0 sin({middle:.4f} {DIVIDER_SWING / 2:.4f} {divided:.6e} 0 0 180)",
        f"rdivp divp i_p {DIVIDER_OHMS}", f"rdivn divn i_n {DIVIDER_OHMS}",
        "iibuf vdd ib_buf 50u",
        "xclkfb vdd_clk 0 ib_buf i_p i_n clk_fb cml2cmos",
        "cwire_clkfb clk_fb 0 15f",
        "* reference from a CMOS driver through its resistance",
        f"vrefd refd 0 pulse(0 {{{VCLK_SHARE}*vdd}} 1n 50p 50p {0.5 / REFERENCE - 50e-12:.6e} {1 / REFERENCE:.6e})",
        "rref refd ref 200", "cwire_ref ref 0 20f",
        f"varm armd 0 pwl(0 0 {ARM_TIME:.4e} 0 {ARM_TIME + 50e-12:.4e} {{{VCLK_SHARE}*vdd}})",
        "rarm armd arm 200",
        "vholdin hold 0 0",
        instance(corner, "tspc_div16", "xtspc", {"vdd_clk": "vdd_clk", "vss": "0", "clk": "clk_fb", "ref": "ref",
                                                 "arm": "arm", "hold": "hold", "fb": "fb", "run": "run",
                                                 "hold_lpf": "hold_lpf"}),
        "cwire_fb fb 0 20f", "cwire_run run 0 10f",
        "* detector enabled throughout, so its first comparison follows the divider's release",
        instance(corner, "pfd", "xpfd", {"vdd_clk": "vdd_clk", "vss": "0", "en": "vdd_clk", "ref": "ref", "fb": "fb",
                                         "up": "up", "up_b": "up_b", "dn": "dn", "dn_b": "dn_b"}),
        "* pumps as the detector's load",
        "iibcp vdd ib_cp 50u",
        "vpumpp out_p 0 0.9", "vpumpi out_i 0 0.9",
        instance(corner, "cp", "xcp", {"vdd": "vdd", "vss": "0", "en": "en", "up": "up", "up_b": "up_b",
                                       "dn": "dn", "dn_b": "dn_b", "ib_cp": "ib_cp",
                                       "out_p": "out_p", "out_i": "out_i"}),
    ]


def edge_deck(corner):
    nets = edge_nets()
    body = path_lines(corner) + [".option method=trap trtol=1 noopiter", ".control",
                                 "set wr_singlescale", "set wr_vecnames",
                                 f"tran {EDGE_STEP:.4e} {EDGE_STOP:.4e} 0 {EDGE_STEP:.4e}",
                                 "wrdata edges.txt " + " ".join(f"v({net})" for net in nets + STIMULUS_NETS),
                                 ".endc"]
    return spice.deck(corner, "detector and feedback edges", "\n".join(body))


def edge_moment(time, value, start, stop, floor=0.0, last=False):
    """(time, slope in V/s, swing in V) of the first (or last) mid-swing crossing of value in [start, stop].

    A swing under floor means the net did not switch in the window, which fails.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise NoiseError("the edge window holds too few samples")
    low, high = float(np.min(value[window])), float(np.max(value[window]))
    swing = high - low
    if swing <= max(floor, 0.0):
        raise NoiseError("the net does not switch in the window")
    level = (low + high) / 2
    found = []
    for edge in ("rise", "fall"):
        crossing = measure.crossings(time[window], value[window], level, edge)
        found += list(crossing)
    if not found:
        raise NoiseError("the net does not cross its mid-swing in the window")
    moment = max(found) if last else min(found)
    index = int(np.clip(np.searchsorted(time, moment), 1, time.size - 1))
    slope = abs(float((value[index] - value[index - 1]) / (time[index] - time[index - 1])))
    if not slope > 0:
        raise NoiseError("the edge has no slope")
    return moment, slope, swing


def edge_jitter(density, capacitance, slope, swing, conductance=0.0):
    """Jitter (s rms) of one edge from the white current noise into its net.

    The net integrates the noise current over half its ramp time swing / slope,
    so sigma_v^2 = S t / C^2 and sigma_t = sigma_v / slope. Where the net's own
    conductance g lets it forget sooner, t is the stationary C / (4 g) instead.
    """
    values = (density, capacitance, slope, swing, conductance)
    if not all(math.isfinite(value) for value in values):
        raise NoiseError("an edge figure is not a number")
    if density < 0 or conductance < 0 or not (capacitance > 0 and slope > 0 and swing > 0):
        raise NoiseError("an edge figure is out of range")
    window = swing / slope / 2
    if conductance > 0:
        window = min(window, capacitance / (4 * conductance))
    return math.sqrt(density * window) / (capacitance * slope)


STIMULUS_NETS = ["i_p", "i_n", "ref", "arm"]


def held_deck(corner, moments):
    """One op, noise and admittance per edge net, with every edge net held where it was at that net's crossing."""
    nets = edge_nets()
    body = path_lines(corner)
    body += [f"vhold{index} {net} 0 dc 0 ac 0" for index, net in enumerate(nets)]
    body += [f"vstimulus_{net} {net} 0 dc 0" for net in STIMULUS_NETS]
    body += [f"hsense{index} sense{index} 0 vhold{index} 1" for index in range(len(nets))]
    body += NOISE_INPUT + [".option sparse", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (net, holds) in enumerate(moments.items()):
        body += [f"alter vhold{other} dc = {holds[other_net]:.6f}" for other, other_net in enumerate(nets)]
        body += [f"alter vstimulus_{other} dc = {holds[other]:.6f}" for other in STIMULUS_NETS]
        body += ["set sqrnoise",
                 f"noise v(sense{index}) vnoisein lin 1 {WHITE_FREQUENCY:.6e} {WHITE_FREQUENCY:.6e}",
                 "let density = onoise_spectrum", f"echo \"density{index} = $&density\"",
                 f"alter vhold{index} acmag = 1",
                 f"ac lin 1 {WHITE_FREQUENCY:.6e} {WHITE_FREQUENCY:.6e}",
                 f"let capacitance = abs(imag(i(vhold{index})))/(2*pi*{WHITE_FREQUENCY:.6e})",
                 f"echo \"capacitance{index} = $&capacitance\"",
                 f"let conductance = abs(real(i(vhold{index})))",
                 f"echo \"conductance{index} = $&conductance\"",
                 f"alter vhold{index} acmag = 0"]
    body += [".endc"]
    return spice.deck(corner, "detector and feedback noise at the switching points", "\n".join(body))


def detector_noise(corner, folder):
    """Time jitter added at each comparison by the detector and the feedback path (s rms, white).

    Keys: feedback_jitter_s (feedback converter and TSPC divider), detector_jitter_s
    (UP chain from ref and DN chain from fb), jitter_s (both), and
    {net}_jitter_s for each edge net. Each net's edge is taken from a transient
    with the divider released. At the moment it crosses mid-swing every edge
    net is held at its voltage, and the white current noise into the net at
    1 GHz and its capacitance give the jitter of that edge.
    """
    folder = Path(folder)
    for group in EDGE_NETS.values():
        for cell, _, net in group:
            if (cell, net) not in PORT_NETS:
                require_node(corner, cell, net)
    spice.run(edge_deck(corner), folder, "edges")
    nets = edge_nets()
    columns = [f"v({net})" for net in nets + STIMULUS_NETS]
    data = spice.table(folder / "edges.txt", ["time"] + columns)
    time = data["time"]

    # The first comparison after release meets an UP pulse that has waited
    # since before release, so the last fb edge of the run is taken.
    fb = measure.crossings(time, data["v(fb)"], corner.vdd * VCLK_SHARE / 2, "rise")
    fb = fb[fb > ARM_TIME]
    if fb.size < 2:
        raise NoiseError("the divider gave fewer than two feedback edges after release")
    comparison = float(fb[-1])
    reference = measure.crossings(time, data["v(ref)"], corner.vdd * VCLK_SHARE / 2, "rise")
    reference = reference[np.abs(reference - comparison) < 0.5 / REFERENCE]
    if reference.size == 0:
        raise NoiseError("no reference edge lies near the first feedback edge")
    if comparison + EDGE_WINDOW > time[-1] or reference[0] + EDGE_WINDOW > time[-1]:
        raise NoiseError("the run ends before the comparison's edges have settled")
    moments, edges = {}, {}
    divided_period = 2 / CARRIER
    for group, entries in EDGE_NETS.items():
        for cell, instance_name, net in entries:
            name = edge_net(cell, instance_name, net)
            if group == "feedback" and name == "fb":
                # fb's own edge is the comparison, so its window runs past it;
                # cut at the crossing, the edge showed only half its swing
                window, last = (comparison - divided_period, comparison + EDGE_WINDOW), True
            elif group == "feedback":
                window, last = (comparison - divided_period, comparison + 1e-12), True
            elif net in ("yu", "ut", "ua1", "ua2", "up"):
                window, last = (float(reference[0]) - 20e-12, float(reference[0]) + EDGE_WINDOW), False
            else:
                window, last = (comparison - 20e-12, comparison + EDGE_WINDOW), False
            floor = CML_FLOOR if name in CML_NETS else corner.vdd * VCLK_SHARE / 2
            moment, slope, swing = edge_moment(time, data[f"v({name})"], *window, floor=floor, last=last)
            edges[name] = (slope, swing)
            moments[name] = {other: float(np.interp(moment, time, data[f"v({other})"]))
                             for other in nets + STIMULUS_NETS}
    log = sparse(spice.run(held_deck(corner, moments), folder, "held"))
    values = spice.measures(log, [f"{kind}{index}" for index in range(len(nets))
                                  for kind in ("density", "capacitance", "conductance")])

    figures, groups = {}, {group: 0.0 for group in EDGE_NETS}
    for index, name in enumerate(nets):
        slope, swing = edges[name]
        jitter = edge_jitter(values[f"density{index}"], values[f"capacitance{index}"], slope, swing,
                             values[f"conductance{index}"])
        figures[f"{name.replace('.', '_')}_jitter_s"] = jitter
        group = next(group for group, entries in EDGE_NETS.items() if name in [edge_net(*entry) for entry in entries])
        groups[group] += jitter ** 2
    for group, variance in groups.items():
        figures[f"{group}_jitter_s"] = math.sqrt(variance)
    figures["jitter_s"] = math.sqrt(sum(groups.values()))
    return figures


# ------------------------------------------------------------------------------
# Integral node droop on hold
# ------------------------------------------------------------------------------

HOLD_VINT = (0.50, 1.20)
HOLD_POINTS = 500


def hold_deck(corner, seconds, vint, table):
    step = seconds / HOLD_POINTS
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *bias_lines(),
        "* pumps on and idle, as in standby",
        *pump_drive_lines(corner),
        instance(corner, "cp", "xcp", {"vdd": "vdd", "vss": "0", "en": "en", "up": "up", "up_b": "up_b",
                                       "dn": "dn", "dn_b": "dn_b", "ib_cp": "ib_cp",
                                       "out_p": "vp", "out_i": "out_i"}),
        "vholdin hold 0 {vdd}",
        "vpreset preset 0 0",
        instance(corner, "lpf", "xlpf", {"vdd": "vdd", "vss": "0", "out_p": "vp", "out_i": "out_i",
                                         "vref": "vref", "vmid": "vmid", "hold": "hold", "preset": "preset",
                                         "vp": "vp", "vint": "vint"}),
        f".ic v(vint)={vint}",
        ".option method=trap",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.4e} {seconds:.4e} 0 {step:.4e}",
        f"wrdata {table} v(vint)",
        ".endc",
    ]
    return spice.deck(corner, f"vint droop on hold from {vint} V", "\n".join(body))


def hold_droop(corner, folder, seconds, points=HOLD_VINT):
    """Change of vint (V) over seconds on hold, the larger of the window ends, with its sign."""
    if not seconds > 0:
        raise NoiseError("the hold time must be positive")
    folder = Path(folder)
    found = []
    for index, vint in enumerate(points):
        spice.run(hold_deck(corner, seconds, vint, f"hold_{index}.txt"), folder, f"hold_{index}")
        data = spice.table(folder / f"hold_{index}.txt", ["time", "v(vint)"])
        if not math.isclose(data["time"][-1], seconds, rel_tol=1e-6) or abs(data["v(vint)"][0] - vint) > 1e-3:
            raise NoiseError(f"the hold run from {vint} V did not start there or did not reach {seconds:g} s")
        found.append(float(data["v(vint)"][-1] - data["v(vint)"][0]))
    return max(found, key=abs)
