# ------------------------------------------------------------------------------
# ripple.py : 20 MHz supply ripple paths on transistors
# ------------------------------------------------------------------------------

import cmath
import math
import os
from pathlib import Path

import numpy as np

from . import measure, netlist, spice
from .tencycles import clkbuf_file

# ------------------------------------------------------------------------------
# Stimulus and windows
# ------------------------------------------------------------------------------

TONE         = 20e6
RIPPLE_PP    = 30e-3
DRIVE        = 4.0e9
DRIVE_SWING  = 1.5
SOURCE_OHMS  = 100
REFERENCE    = 125e6
SETTLE       = 20e-9
CYCLES       = 2.5
STEP         = 10e-12

# Step and window
# The whole-supply run at tt, read against its twin at a 5 ps step, moved the
# ripple total from 1.4953 ps to 1.4981 ps. clk_0's delay moved by 1.0 %, fb's
# by 0.3 % and the rail, vref and vp phasors by 0.03 % or less, while the run
# fell from 472 to 266 CPU-s. Moving the window's start from 30 ns to 25 ns
# moved clk_0 and vdd_clk by more than that, so the step is not what limits
# these figures.
#
# The window opens at 20 ns, so the run is 6 % shorter. Re-read from 20 ns,
# the 155 ns runs at ss, ff and ss_cold moved the ripple total by -0.07 %,
# -0.20 % and +0.06 %, less than a start at 25 ns did (-2.4 % at ss). The
# 2.5 ripple periods stay, because fb's 125 MHz edges must still span two
# whole periods, and 2.2 periods moved the total by up to 3.3 %.

OUTPUT_PERIOD   = 2 / DRIVE
FEEDBACK_PERIOD = 32 / DRIVE

# The lock-in wants at least two whole ripple cycles and enough edges to
# separate the tone from an offset and a drift.
LEAST_CYCLES = 2.0
LEAST_EDGES  = 12

PHASE_LOAD    = "100f"
FEEDBACK_WIRE = "25f"

VICTIMS = ("all", "divider", "converters")

SIGNALS = ("v(vref)", "v(vp)", "v(i_p)", "v(i_n)", "v(clk_0)", "v(fb)",
           "i(vmeter_divider)", "i(vmeter_converters)")

# divide-by-16 bound by port name, hold low
TSPC_PORTS = {"vdd_clk": "{rail}", "vss": "0", "clk": "clk_fb", "ref": "ref", "arm": "arm",
              "hold": "0", "fb": "fb", "run": "run", "hold_lpf": "hold_lpf"}


# ------------------------------------------------------------------------------
# Lock-in arithmetic
# ------------------------------------------------------------------------------

def tone_phasor(time, value, tone=TONE):
    """Complex amplitude X of the tone in samples, so that value ~ Re{X exp(j w t)}.

    An offset and a straight-line drift are fitted with the tone, so a slow
    settling tail does not leak into it. The samples must span LEAST_CYCLES
    of the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise measure.MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < LEAST_EDGES:
        raise measure.MeasureError(f"{time.size} samples, fewer than the {LEAST_EDGES} a lock-in needs")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("sample times must rise strictly")
    if (time[-1] - time[0]) * tone < LEAST_CYCLES:
        raise measure.MeasureError(f"the samples span {(time[-1] - time[0]) * tone:.2f} cycles of the tone, "
                                   f"fewer than {LEAST_CYCLES}")

    omega = 2 * math.pi * tone
    centred = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centred, np.cos(omega * time), np.sin(omega * time)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasureError("the sample times do not resolve the tone")
    return complex(coefficients[2], -coefficients[3])


def edge_deviations(edges, period):
    """Each edge's time less its place on a uniform grid of the given period.

    A missing or extra edge moves the rest by a whole period, so any spacing
    further than a quarter period from nominal fails.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise measure.MeasureError("at least two edges are needed")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasureError("an edge time is not a number")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > period / 4):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise measure.MeasureError(f"edge spacing of {worst * 1e12:.1f} ps against a period of "
                                   f"{period * 1e12:.1f} ps, an edge is missing or extra")
    return edges - edges[0] - period * np.arange(edges.size)


def delay_phasor(edges, period, tone=TONE):
    """Complex amplitude of the edge-time modulation, in seconds; later is positive."""
    edges = np.asarray(edges, dtype=float)
    return tone_phasor(edges, edge_deviations(edges, period), tone)


def transfer(response, ripple):
    """Response phasor per ripple phasor, checked."""
    if not (cmath.isfinite(response) and cmath.isfinite(ripple)):
        raise measure.MeasureError("a phasor is not a number")
    if abs(ripple) == 0:
        raise measure.MeasureError("no ripple at the tone, so no transfer can be given")
    return response / ripple


def peak_to_peak(gain, ripple_pp=RIPPLE_PP):
    """Peak-to-peak response to ripple_pp of supply ripple through a transfer."""
    if not cmath.isfinite(gain):
        raise measure.MeasureError("the transfer is not a number")
    return abs(gain) * ripple_pp


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _instance(text, cell, name, ports):
    """An instance line connected by port name, so that a changed order still binds."""
    table = netlist.subcircuits(text)
    if cell not in table:
        raise netlist.NetlistError(f"no subcircuit {cell}")
    order = table[cell][0]
    missing = [port for port in order if port not in ports]
    if missing:
        raise netlist.NetlistError(f"{cell} has ports {', '.join(missing)}, which this bench does not drive")
    return f"{name} {' '.join(ports[port] for port in order)} {cell}"


def _diode(name, node, width=4, fingers=1):
    area = 0.29 * width
    return (f"x{name} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf={fingers} "
            f"ad={area:.3g} as={area:.3g} pd={2 * width + 0.58 * fingers:.3g} ps={2 * width + 0.58 * fingers:.3g}")


def deck(corner, victim, sinks=(0.0, 0.0), clkbuf=None):
    """One ripple run; victim names the blocks on the rippled domain.

    "all" puts every block on vdd with the ripple. "divider" moves the
    converters and divide-by-16 to a quiet copy of bias and clk_rail, and
    "converters" moves the divider and the oscillator drains there. sinks are
    the DC currents (A) hung on the rippled and the quiet rail for the blocks
    that the split leaves off each.
    """
    if victim not in VICTIMS:
        raise ValueError(f"victim is one of {', '.join(VICTIMS)}, not {victim!r}")
    text = corner.netlist.read_text()
    split = victim != "all"
    divider_rippled = victim in ("all", "divider")
    converters_rippled = victim in ("all", "converters")

    def domain(rippled):
        if rippled:
            return {"supply": "vdd", "rail": "vdd_clk", "ib_cml": "ib_cml", "ib_buf": "ib_buf"}
        return {"supply": "vdd_quiet", "rail": "vdd_quiet_clk", "ib_cml": "ib_cml_quiet", "ib_buf": "ib_buf_quiet"}

    divider = domain(divider_rippled)
    converters = domain(converters_rippled)
    amplitude = RIPPLE_PP / 2

    body = [
        ".option method=trap",
        "",
        "* supplies, the quiet one for the split runs",
        "vsupply vdd_quiet 0 {vdd}",
        f"vripple vdd vdd_quiet sin(0 {amplitude:.6g} {TONE:.6g} 0 0 0)",
        "",
        "* bias, rail and filter on the rippled supply",
        "xbias vdd 0 vdd ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        "xrail vdd 0 vdd_clk clk_rail",
        "xlpf vdd 0 vp out_i vref vmid 0 0 vp vint lpf",
        _diode("cpdiode", "ib_cp"),
        _diode("vcodiode", "ib_vco"),
    ]
    if split:
        body += [
            "",
            "* quiet copy",
            "xbias_quiet vdd_quiet 0 vdd_quiet ib_cp_quiet ib_cml_quiet ib_buf_quiet ib_vco_quiet "
            "vref_quiet vmid_quiet vgate_quiet bias",
            "xrail_quiet vdd_quiet 0 vdd_quiet_clk clk_rail",
            _diode("cpdiode_quiet", "ib_cp_quiet"),
            _diode("vcodiode_quiet", "ib_vco_quiet"),
        ]
        # The bias output that no block takes on each side gets its stand-in load.
        idle_cml = domain(not divider_rippled)["ib_cml"]
        idle_buf = domain(not converters_rippled)["ib_buf"]
        body += [_diode("cmldiode", idle_cml, 2), _diode("bufdiode", idle_buf, 12, 6)]
        body += [f"isink_rippled vdd_clk 0 dc {sinks[0]:.6e}",
                 f"isink_quiet vdd_quiet_clk 0 dc {sinks[1]:.6e}"]

    # The drive sits on the divider's supply, raw vdd in the first run. The
    # oscillator's own drain tap is fed by a follower that passes about a tenth
    # of the ripple, so this overstates the common-mode ripple at the
    # divider's input.
    drain_centre = divider["supply"]
    body += [
        "",
        "* drain-like drive",
        f"vdrain_p drain_p {drain_centre} sin(0 {DRIVE_SWING} {DRIVE:.6g} 0 0 0)",
        f"vdrain_n drain_n {drain_centre} sin(0 {DRIVE_SWING} {DRIVE:.6g} 0 0 180)",
        f"rdrain_p drain_p ck_p {SOURCE_OHMS}",
        f"rdrain_n drain_n ck_n {SOURCE_OHMS}",
        "",
        "* reset released at 1 ns, arm at 3 ns, ref at 125 MHz",
        "vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "rreset reset_source rst 1k",
        "varm arm_source 0 pwl(0 0 3n 0 3.1n {vdd})",
        "rarm arm_source arm 1k",
        f"vref ref_source 0 pulse(0 {{vdd}} 5.1n 100p 100p {0.5 / REFERENCE - 100e-12:.4e} {1 / REFERENCE:.4e})",
        f"rref ref_source ref {SOURCE_OHMS}",
        "cref ref 0 10f",
        "",
        "* divider",
        f"vmeter_divider {divider['rail']} divider_supply 0",
        f"xdiv divider_supply 0 rst {divider['ib_cml']} ck_p ck_n i_p i_n q_p q_n cml_div2",
        "",
        "* converters and divide-by-16",
        f"vmeter_converters {converters['rail']} converter_supply 0",
    ]
    buf = converters["ib_buf"]
    for name, inputs in (("clk_0", "i_p i_n"), ("clk_90", "q_p q_n"), ("clk_180", "i_n i_p"),
                         ("clk_270", "q_n q_p"), ("clk_fb", "i_p i_n"), ("clk_dummy", "q_p q_n")):
        body.append(f"x{name} converter_supply 0 {buf} {inputs} {name} cml2cmos")
    ports = {port: node.format(rail="converter_supply") for port, node in TSPC_PORTS.items()}
    body += [_instance(text, "tspc_div16", "xtspc", ports), "cfb fb 0 25f"]

    body += ["", "* lane loads, clkbuf_16 input and wire"]
    for name in ("clk_0", "clk_90", "clk_180", "clk_270"):
        body += [f"xlane_{name} {name} 0 0 vdd vdd lane_{name} sky130_fd_sc_hd__clkbuf_16",
                 f"cwire_{name} {name} 0 {PHASE_LOAD}"]
    body += [f"cwire_clk_fb clk_fb 0 {FEEDBACK_WIRE}", f"cwire_clk_dummy clk_dummy 0 {FEEDBACK_WIRE}"]

    stop = SETTLE + CYCLES / TONE
    table = f"ripple_{victim}.txt"
    body += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.6e} 0 {STEP}",
        f"wrdata {table} {' '.join(saved(victim))}",
        ".endc",
    ]
    extra = [clkbuf] if clkbuf else []
    return (spice.deck(corner, f"supply ripple, {victim} on the rippled supply", "\n".join(body), extra), table)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def saved(victim):
    rails = ("v(vdd_clk)",) if victim == "all" else ("v(vdd_clk)", "v(vdd_quiet_clk)")
    return ("v(vdd)",) + rails + SIGNALS


def read(folder, table, victim):
    """Phasors per the vdd ripple phasor, edge counts and rail currents of one run."""
    data = spice.table(folder / table, ("time",) + saved(victim))
    start = data["time"] >= SETTLE
    if np.count_nonzero(start) < LEAST_EDGES:
        raise measure.MeasureError(f"{table} stops before its window")
    data = {name: values[start] for name, values in data.items()}
    time = data["time"]
    ripple = tone_phasor(time, data["v(vdd)"])

    # Outputs are timed at half their own rail's mean.
    converter_rail = "v(vdd_quiet_clk)" if victim == "divider" else "v(vdd_clk)"
    threshold = float(np.mean(data[converter_rail])) / 2
    latch = measure.crossings(time, data["v(i_p)"] - data["v(i_n)"], 0.0, "rise")
    output = measure.crossings(time, data["v(clk_0)"], threshold, "rise")
    feedback = measure.crossings(time, data["v(fb)"], threshold, "rise")

    return {
        "vdd_clk": transfer(tone_phasor(time, data["v(vdd_clk)"]), ripple),
        "vref": transfer(tone_phasor(time, data["v(vref)"]), ripple),
        "vp": transfer(tone_phasor(time, data["v(vp)"]), ripple),
        "latch": transfer(delay_phasor(latch, OUTPUT_PERIOD), ripple),
        "clk_0": transfer(delay_phasor(output, OUTPUT_PERIOD), ripple),
        "fb": transfer(delay_phasor(feedback, FEEDBACK_PERIOD), ripple),
        "edges": (latch.size, output.size, feedback.size),
        "divider_current": float(np.mean(data["i(vmeter_divider)"])),
        "converter_current": float(np.mean(data["i(vmeter_converters)"])),
    }


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def paths(corner, folder, workers=2, split=True):
    """20 MHz transfers of every supply path other than pushing, at the corner.

    Every value is a complex number H, the response phasor over the vdd ripple
    phasor, where a phasor X means Re{X exp(j 2 pi 20 MHz t)} and a later edge
    is a positive delay. Keys and units:

      vdd_clk                 vdd_clk per vdd (V/V), every block on the rail
      vref, vp                vref and vp per vdd (V/V), through bias and filter resistor
      output                  converter delay, I crossing to clk_0 rising, per vdd (s/V)
      output_per_vdd_clk      the same per volt of vdd_clk (s/V)
      feedback                feedback converter and TSPC, I crossing to fb rising, per vdd (s/V)
      feedback_per_vdd_clk    the same per volt of vdd_clk (s/V)
      common_mode             converter delay set by the divider's output common mode, per vdd (s/V)
      divider                 divider delay, drain crossing to I crossing, per vdd (s/V)
      output_total            clk_0 rising, every block rippled at once, per vdd (s/V)
      feedback_total          fb rising, every block rippled at once, per vdd (s/V)

    With split false only the first run is made, and only vdd_clk, vref, vp,
    output_total and feedback_total are returned.

    The first run has every block on the rippled supply. Two more run the
    divider alone and the converters with the divide-by-16 alone on it, with
    the other side on a quiet copy of bias and clk_rail, and DC sinks that
    keep both rails at the first run's load. Each delay is a lock-in over the
    rising edges in CYCLES ripple periods after SETTLE: 250 edges of clk_0 and
    of the I latch, 15 or 16 of fb.
    """
    folder = Path(folder)
    clkbuf = clkbuf_file(folder, _pdk_root())

    text, table = deck(corner, "all", clkbuf=clkbuf)
    spice.run(text, folder, "ripple_all")
    whole = read(folder, table, "all")
    if not split:
        return {name: whole[key] for name, key in (("vdd_clk", "vdd_clk"), ("vref", "vref"), ("vp", "vp"),
                                                   ("output_total", "clk_0"), ("feedback_total", "fb"))}

    divider_current, converter_current = whole["divider_current"], whole["converter_current"]
    if not (divider_current > 0 and converter_current > 0):
        raise measure.MeasureError("a rail current is not positive, so the split runs cannot be loaded")
    jobs, tables = [], {}
    for victim, sinks in (("divider", (converter_current, divider_current)),
                          ("converters", (divider_current, converter_current))):
        text, tables[victim] = deck(corner, victim, sinks, clkbuf)
        jobs.append((f"ripple_{victim}", text))
    spice.run_many(jobs, folder, workers)
    divider_run = read(folder, tables["divider"], "divider")
    converter_run = read(folder, tables["converters"], "converters")

    output = converter_run["clk_0"] - converter_run["latch"]
    feedback = converter_run["fb"] - converter_run["latch"]
    rail = converter_run["vdd_clk"]
    return {
        "vdd_clk": whole["vdd_clk"],
        "vref": whole["vref"],
        "vp": whole["vp"],
        "output": output,
        "output_per_vdd_clk": transfer(output, rail),
        "feedback": feedback,
        "feedback_per_vdd_clk": transfer(feedback, rail),
        "common_mode": divider_run["clk_0"] - divider_run["latch"],
        "divider": divider_run["latch"],
        "output_total": whole["clk_0"],
        "feedback_total": whole["fb"],
    }


def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set, so the lane load cannot be read")
    return root
