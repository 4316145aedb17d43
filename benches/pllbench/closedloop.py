# ------------------------------------------------------------------------------
# closedloop.py : settling and ten-cycle runs of the loop
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import measure, oscillator, spice

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
RATIO = 32
EDGE = 50e-12
SOURCE_OHMS = 200

# Settling run
FIRST_EDGE = 2e-9
START_ERROR = 1e-9
SETTLE_CYCLES = 200
# A 100 ps ceiling left about 20 ps of numerical scatter on the edges, 20 ps leaves none.
SETTLE_STEP = 20e-12
LAST = 16
# The behavioural clock swings to about the converters' rail, and the
# varactors' share of the tuning nodes' capacitance is added as estimates.
FB_LEVEL = 1.55
VARACTOR_VP = "100f"
VARACTOR_VINT = "300f"
# The converters and TSPC draw about 7 mA from vdd_clk, which the behavioural divider does not.
RAIL_LOAD_OHMS = 220

# Ten cycles on transistors
RELEASE_EDGE = 2
KICK = 1e-9
WARM = 8e-9
TEN_ERROR = 100e-12
TEN_CYCLES = 10
TEN_STEP = 5e-12
ENABLE_DELAY = 5.5e-9


def reference_pwl(edges, stop, high="{vdd}"):
    """A CMOS reference with 50 ps edges rising at the given times, half a period high."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {high}",
                   f"{edge + PERIOD / 2:.6e} {high}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    points.append(f"{stop:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settle_start():
    """Initial excess cycles that put the first fb edge START_ERROR after the first ref edge."""
    cycles = (FIRST_EDGE + START_ERROR) * oscillator.TARGET
    return RATIO - cycles


def settle_deck(corner, parameters, cycles=SETTLE_CYCLES):
    stop = FIRST_EDGE + cycles * PERIOD
    model = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    body = [
        ".option method=trap trtol=1",
        f".model oscfit osc_behav f_zero={oscillator.TARGET:.6e} ratio={RATIO} start={settle_start():.6f} "
        f"level={FB_LEVEL} v_p0={oscillator.V_P0} v_i0={oscillator.V_I0} {model}",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vhold hold 0 0",
        "vpreset preset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"rref refsrc ref {SOURCE_OHMS}",
        "cw_ref ref 0 20f",
        "xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        oscillator.diode("cmldiode", "ib_cml"), oscillator.diode("bufdiode", "ib_buf"), oscillator.diode("vcodiode", "ib_vco"),
        "xrail vdd 0 vdd_clk clk_rail",
        f"rrail vdd_clk 0 {RAIL_LOAD_OHMS}",
        "xpfd vdd_clk 0 en ref fb up up_b dn dn_b pfd",
        "xcp vdd 0 en up up_b dn dn_b ib_cp vp out_i cp",
        "xlpf vdd 0 vp out_i vref vmid hold preset vp vint lpf",
        "nosc vp vint fb excess 0 oscfit",
        "cw_fb fb 0 20f",
        f"cvar_vp vp 0 {VARACTOR_VP}",
        f"cvar_vint vint 0 {VARACTOR_VINT}",
        ".save v(ref) v(fb) v(vp) v(vint) v(excess)",
        f".tran 5p {stop:.6e} 0 {SETTLE_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata settle.txt v(ref) v(fb) v(vp) v(vint)",
        ".endc",
    ]
    return spice.deck(corner, "settling run, behavioural oscillator and dividers", "\n".join(body))


def edges_of(data, ref_level, fb_level):
    ref = measure.crossings(data["time"], data["v(ref)"], ref_level, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], fb_level, "rise")
    return ref, fb


def settle_figures(data, vdd):
    ref, fb = edges_of(data, vdd / 2, FB_LEVEL / 2)
    _, errors = measure.phase_errors(ref, fb, PERIOD)
    mean, spread = measure.settled(errors, LAST)
    return errors, mean, spread


# ------------------------------------------------------------------------------
# Ten reference cycles on transistors
# ------------------------------------------------------------------------------

LANE_LOAD = "100f"
TOP = Path(__file__).resolve().parents[2] / "circuits" / "pll_top.sp"


def ten_deck(corner, code, vint, shift, stop, clkbuf):
    """pll_top from vint, released on a reference edge; later edges shifted by shift."""
    release = FIRST_EDGE + RELEASE_EDGE * PERIOD
    edges = [FIRST_EDGE + index * PERIOD for index in range(RELEASE_EDGE + 1)]
    edges += [release + shift + index * PERIOD for index in range(1, int(round((stop - release) / PERIOD)) + 1)]
    edges = [edge for edge in edges if edge + PERIOD / 2 + EDGE < stop]
    arm = release - PERIOD / 2
    # The TSPC holds fb high until about 4 ns after release, so the detector is
    # enabled once fb has fallen and before its first rising edge.
    enable = release + ENABLE_DELAY
    bits = oscillator.bands(code)
    # The first Newton step from zero puts tens of kV on a varactor's internal
    # node, where the kit model's log(cosh()) overflows. Starting with gmin
    # stepping avoids that step.
    body = [
        ".option method=trap trtol=1 noopiter",
        "vdd vdd 0 {vdd}",
        "vlane lane 0 {vdd}",
        "ven en 0 {vdd}",
        f"vpden pd_en 0 pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})",
        "vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
        f"varm arm 0 pwl(0 0 {arm:.6e} 0 {arm + EDGE:.6e} {{vdd}})",
        "vhold hold 0 0",
        "vpreset preset 0 0",
        f"vrefsrc refsrc 0 {reference_pwl(edges, stop)}",
        f"rref refsrc ref {SOURCE_OHMS}",
    ]
    body += [f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)]
    body += [
        "xpll vdd 0 ref en pd_en rst arm hold preset band5 band4 band3 band2 band1 band0 "
        "clk_0 clk_90 clk_180 clk_270 fb vp vint pll_top",
        f"ikick xpll.d_p xpll.d_n pulse(0 200u {KICK:.3e} 20p 20p 200p 1)",
    ]
    for phase in ("clk_0", "clk_90", "clk_180", "clk_270"):
        body += [f"xload_{phase} {phase} 0 0 lane lane out_{phase} sky130_fd_sc_hd__clkbuf_16",
                 f"cwire_{phase} {phase} 0 {LANE_LOAD}"]
    body += [
        f".ic v(vint)={vint:.6f}",
        ".save v(ref) v(fb) v(vp) v(vint) v(xpll.d_p) v(xpll.d_n) i(vdd)",
        f".tran {TEN_STEP} {stop:.6e} 0 {TEN_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let dd = v(xpll.d_p) - v(xpll.d_n)",
        "wrdata ten.txt v(ref) v(fb) v(vp) v(vint) dd i(vdd)",
        ".endc",
    ]
    return spice.deck(corner, "ten reference cycles on transistors", "\n".join(body), [TOP, clkbuf])


def average(time, value):
    """Time average of a waveform on a non-uniform time step."""
    if time.size < 2 or time[-1] <= time[0]:
        raise measure.MeasureError("the averaging window is empty")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def clkbuf_file(folder, pdk_root):
    """The kit's clkbuf_16 alone, cut from its cell library so the deck stays small."""
    source = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    start = source.index(".subckt sky130_fd_sc_hd__clkbuf_16 ")
    stop = source.index(".ends", start) + len(".ends")
    path = Path(folder) / "clkbuf_16.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cut from the kit's sky130_fd_sc_hd spice library\n" + source[start:stop] + "\n")
    return path


def ten_figures(data, vdd, release):
    """Divide ratio, first and later errors, correction sign and power over the compared cycles."""
    time = data["time"]
    ref, fb = edges_of(data, vdd / 2, float(np.max(data["v(fb)"])) / 2)
    ref = ref[ref > release + PERIOD / 2]
    oscillator_edges = measure.crossings(time, data["dd"], 0.0, "rise")
    fb_after = fb[fb > release]
    if fb_after.size < 3:
        raise measure.MeasureError(f"only {fb_after.size} feedback edges after release")
    counts = [measure.cycles_between(oscillator_edges, first, second) for first, second in zip(fb_after[:-1], fb_after[1:])]
    ratio = max(counts, key=lambda count: abs(count - RATIO))
    _, errors = measure.phase_errors(ref, fb_after, PERIOD)
    window = (time >= ref[0]) & (time <= ref[min(len(ref), TEN_CYCLES) - 1])
    power = -average(time[window], data["i(vdd)"][window]) * vdd
    return ratio, counts, errors, power
