# ------------------------------------------------------------------------------
# loopconst.py : filter values, reset width and feedback delay
# ------------------------------------------------------------------------------

import math

import numpy as np

from . import measure, oscillator, spice

# ------------------------------------------------------------------------------
# Filter admittances
# ------------------------------------------------------------------------------

# R is read where Cp's admittance is under 1 % of 1/R, Cp and Ci well above
# the RC corner and far below any device pole.
R_FREQUENCY = 10e3
CP_FREQUENCY = 50e6
CI_FREQUENCY = 1e6
VCLK_SHARE = 0.866


def filter_deck(corner):
    """The filter with the bias cell and the pumps switched off, driven by AC current at vp and vint."""
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vup up 0 0",
        f"vupb up_b 0 {{{VCLK_SHARE}*vdd}}",
        "vdn dn 0 0",
        f"vdnb dn_b 0 {{{VCLK_SHARE}*vdd}}",
        "vhold hold 0 0",
        "vpreset preset 0 0",
        "xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        oscillator.diode("cmldiode", "ib_cml"), oscillator.diode("bufdiode", "ib_buf"),
        oscillator.diode("vcodiode", "ib_vco"),
        "xcp vdd 0 en up up_b dn dn_b ib_cp vp out_i cp",
        "xlpf vdd 0 vp out_i vref vmid hold preset vp vint lpf",
        "* vint sits at vmid through a large resistor, so the AC drive sees Ci alone",
        "rvint vint vmid 1g",
        "ivp 0 vp dc 0 ac 1 0",
        "ivint 0 vint dc 0 ac 0 0",
        ".control",
        f"ac lin 1 {R_FREQUENCY} {R_FREQUENCY}",
        "let yr = real(1 / v(vp))",
        "print yr",
        f"ac lin 1 {CP_FREQUENCY} {CP_FREQUENCY}",
        "let yc = imag(1 / v(vp))",
        "print yc",
        "alter @ivp[acmag] = 0",
        "alter @ivint[acmag] = 1",
        f"ac lin 1 {CI_FREQUENCY} {CI_FREQUENCY}",
        "let yi = imag(1 / v(vint))",
        "print yi",
        ".endc",
    ]
    return spice.deck(corner, "loop filter admittances at vp and vint", "\n".join(body))


def filter_from(real_vp, imaginary_vp, imaginary_vint):
    """R, Cp and Ci from the admittances at R_FREQUENCY, CP_FREQUENCY and CI_FREQUENCY."""
    values = (real_vp, imaginary_vp, imaginary_vint)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"the filter admittances {values} are not all positive")
    return {"r_ohm": 1 / real_vp,
            "cp_f": imaginary_vp / (2 * math.pi * CP_FREQUENCY),
            "ci_f": imaginary_vint / (2 * math.pi * CI_FREQUENCY)}


def filter_values(corner, folder):
    """R (vref's impedance included), the filter's own Cp and Ci, in ohm and farad."""
    log = spice.run(filter_deck(corner), folder, "filter")
    found = spice.measures(log, ["yr", "yc", "yi"])
    return filter_from(found["yr"], found["yc"], found["yi"])


# ------------------------------------------------------------------------------
# Reset width
# ------------------------------------------------------------------------------

REFERENCE_PERIOD = 8e-9
EDGE = 50e-12
FIRST = 2e-9
# The first pulse is 4 ps to 10 ps wider than the next, and the second and
# third agreed within 0.03 ps at every corner, so two pulses are run.
PULSES = 2


def reset_deck(corner):
    """Detector into its pumps, ref and fb rising together through 200 ohm, on vdd_clk from clk_rail."""
    clock = (f"pulse(0 {{{VCLK_SHARE}*vdd}} {FIRST:.3e} {EDGE:.3e} {EDGE:.3e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.3e} {REFERENCE_PERIOD:.3e})")
    body = [
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vclk vdd_clk 0 {{{VCLK_SHARE}*vdd}}",
        "xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        oscillator.diode("cmldiode", "ib_cml"), oscillator.diode("bufdiode", "ib_buf"),
        oscillator.diode("vcodiode", "ib_vco"),
        f"vrefsrc refsrc 0 {clock}",
        f"vfbsrc fbsrc 0 {clock}",
        "rref refsrc ref 200",
        "rfb fbsrc fb 200",
        "xpfd vdd_clk 0 en ref fb up up_b dn dn_b pfd",
        "* pump outputs held mid window",
        "vop op 0 0.9",
        "voi oi 0 0.9",
        "xcp vdd 0 en up up_b dn dn_b ib_cp op oi cp",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {FIRST + PULSES * REFERENCE_PERIOD:.4e} 0 2p",
        "wrdata reset.txt v(up) v(dn) v(vdd_clk)",
        ".endc",
    ]
    return spice.deck(corner, "detector reset width into the pumps", "\n".join(body))


def pulse_widths(time, value, level):
    """Widths of the high pulses of value about level, whole pulses only."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasureError("no whole pulse in the waveform")
    return np.array(widths)


def reset_width(corner, folder):
    """Mean of the last UP and DN pulse widths with aligned inputs, in seconds."""
    spice.run(reset_deck(corner), folder, "reset")
    data = spice.table(folder / "reset.txt", ["time", "v(up)", "v(dn)", "v(vdd_clk)"])
    level = float(data["v(vdd_clk)"][-1]) / 2
    up = pulse_widths(data["time"], data["v(up)"], level)
    down = pulse_widths(data["time"], data["v(dn)"], level)
    return float((up[-1] + down[-1]) / 2)


# ------------------------------------------------------------------------------
# Feedback delay
# ------------------------------------------------------------------------------

# Edges from 10 ns on, which take in two fb edges at tt and ss and one at
# ff. A run to 24 ns took in no further fb edge and moved the delay by
# under 0.2 ps, inside its spread of 0.3 ps to 0.8 ps over windows that
# start anywhere from 6 ns to 14 ns.
DELAY_STOP = 20e-9
DELAY_START = 10e-9

# arm is low at the operating point and rises before the first reference
# edge. With arm high from time zero the TSPC's counter has no DC state of
# its own, and at ff and 125 C every stepping method failed and the
# transient operating point ran for over 40 minutes.
ARM_TIME = 1e-9
ARM_OHMS = 1000


def delay_deck(corner, code, vint, vp):
    """The loaded oscillator with the TSPC divider on the feedback converter, released early."""
    clock = (f"pulse(0 {{vdd}} {FIRST:.3e} {EDGE:.3e} {EDGE:.3e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.3e} {REFERENCE_PERIOD:.3e})")
    body = oscillator.source_lines(code, vint, vp) + oscillator.stage_lines(corner) + [
        "* start-up kick", oscillator.KICK,
        f"vrefsrc refsrc 0 {clock}",
        "rref refsrc ref 200",
        f"varmsrc armsrc 0 pwl(0 0 {ARM_TIME:.3e} 0 {ARM_TIME + EDGE:.3e} {{vdd}})",
        f"rarm armsrc arm {ARM_OHMS}",
        "vhold hold 0 0",
        "xtspc vdd_clk 0 clk_fb ref arm hold fb run hold_lpf tspc_div16",
        "cw_fb fb 0 20f",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {oscillator.STEP} {DELAY_STOP:.4e} 0 {oscillator.STEP}",
        "let dd = v(d_p) - v(d_n)",
        "let ii = v(i_p) - v(i_n)",
        "wrdata delay.txt dd ii v(clk_fb) v(fb) v(vdd_clk)",
        ".endc",
    ]
    return spice.deck(corner, "feedback delay from the oscillator to fb", "\n".join(body))


def previous_gap(triggers, edges):
    """Mean time from each edge back to the latest trigger before it."""
    triggers = np.sort(np.asarray(triggers, dtype=float))
    gaps = []
    for edge in edges:
        earlier = triggers[triggers < edge]
        if earlier.size:
            gaps.append(edge - earlier[-1])
    if not gaps:
        raise measure.MeasureError("no edge follows a trigger")
    return float(np.mean(gaps))


def stage_delays(time, dd, ii, clk_fb, fb, level, start):
    """Delay of each feedback stage, from its input's latest crossing of either sense.

    Each stage's delay is shorter than half its input period (125 ps for the
    CML divider, 250 ps for the converter) or one period for the TSPC, so the
    latest crossing is the one that caused the edge.
    """
    both = lambda value, at: np.concatenate([measure.crossings(time, value, at, "rise"),
                                             measure.crossings(time, value, at, "fall")])
    keep = lambda edges: edges[edges >= start]
    divider = previous_gap(both(dd, 0.0), keep(both(ii, 0.0)))
    converter = previous_gap(both(ii, 0.0), keep(measure.crossings(time, clk_fb, level, "rise")))
    tspc = previous_gap(measure.crossings(time, clk_fb, level, "rise"), keep(measure.crossings(time, fb, level, "rise")))
    return divider, converter, tspc


def loop_delay(corner, folder, code, vint, vp):
    """From an oscillator crossing to the fb edge it causes, in seconds."""
    spice.run(delay_deck(corner, code, vint, vp), folder, "delay")
    data = spice.table(folder / "delay.txt", ["time", "dd", "ii", "v(clk_fb)", "v(fb)", "v(vdd_clk)"])
    level = float(np.mean(data["v(vdd_clk)"][data["time"] >= DELAY_START])) / 2
    return sum(stage_delays(data["time"], data["dd"], data["ii"], data["v(clk_fb)"], data["v(fb)"], level, DELAY_START))
