# ------------------------------------------------------------------------------
# closedloop.py : settling and ten-cycle runs of the loop
# ------------------------------------------------------------------------------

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
