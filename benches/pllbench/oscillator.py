# ------------------------------------------------------------------------------
# oscillator.py : loaded oscillator runs, band search and tuning fit
# ------------------------------------------------------------------------------

import numpy as np

from . import measure, netlist, spice

BITS = 6
CODES = range(2 ** BITS)
TARGET = 4.0e9

# Each point starts from its own operating point, because a varactor's bias
# through its poly resistor settles over hundreds of ns after a tuning step.
# From a kick at the operating point the frequency holds within 0.1 MHz
# after 2 ns.
STEP = 5e-12
SETTLE = 3e-9
WINDOW = 2e-9

# Converter outputs carry the clkbuf_16 input (7.4 fF, from the kit's Liberty) and 100 fF of wire.
PHASE_LOAD = "107.4f"
# The feedback and dummy converters each drive a TSPC clock input and its wire.
DIVIDER_LOAD = "25f"


def bands(code):
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def diode(name, node):
    """A diode-connected NMOS, the next-stage stand-in on a bias current output."""
    return f"x{name} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def circuit(loaded=True):
    """The oscillator with its bias, and the divider and converters that load it."""
    lines = [
        ".option method=trap trtol=1 noopiter",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vvp vp 0 0.9",
        "vvint vint 0 0.85",
        "xbias vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias",
        "* next-stage stand-in for the pump's bias input",
        diode("cpdiode", "ib_cp"),
        "xvco vdd 0 en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n vco",
        "xtank d_p d_n g_p g_n vdd vdd tank",
        "* start-up kick",
        "ikick d_p d_n pulse(0 200u 0 20p 20p 200p 1)",
    ]
    if loaded:
        lines += [
            "xrail vdd 0 vdd_clk clk_rail",
            "* the divider is released from reset, so it leaves its balanced state",
            "vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)",
            "xdiv vdd 0 rst ib_cml d_p d_n i_p i_n q_p q_n cml_div2",
            "xclk0 vdd_clk 0 ib_buf i_p i_n clk_0 cml2cmos",
            "xclk90 vdd_clk 0 ib_buf q_p q_n clk_90 cml2cmos",
            "xclk180 vdd_clk 0 ib_buf i_n i_p clk_180 cml2cmos",
            "xclk270 vdd_clk 0 ib_buf q_n q_p clk_270 cml2cmos",
            "xclkfb vdd_clk 0 ib_buf i_p i_n clk_fb cml2cmos",
            "xclkdummy vdd_clk 0 ib_buf q_p q_n clk_dummy cml2cmos",
        ]
        lines += [f"cload_{name} {name} 0 {PHASE_LOAD}" for name in ("clk_0", "clk_90", "clk_180", "clk_270")]
        lines += [f"cload_{name} {name} 0 {DIVIDER_LOAD}" for name in ("clk_fb", "clk_dummy")]
    else:
        lines += ["* unloaded: bias outputs of the divider and converters",
                  diode("cmldiode", "ib_cml"),
                  "xbufdiode ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.06 pd=25.38 ps=29.44"]
    return lines


def deck(corner, name, code, point, loaded=True, probes=()):
    """A deck that runs one (vint, vp) point at one code and writes its table.

    Each point runs in a process of its own. Run after run in one process,
    the operating point starts from the last solution and at times did not
    converge for many minutes.
    """
    vint, vp = point
    body = circuit(loaded)
    body += [f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bands(code))]
    table = f"{name}.txt"
    vectors = " ".join(["dd"] + [f"v({node})" for node in probes])
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             f"alter vvint dc={vint}", f"alter vvp dc={vp}",
             f"tran {STEP} {SETTLE + WINDOW} 0 {STEP}",
             "let dd = v(d_p) - v(d_n)",
             f"wrdata {table} {vectors}",
             ".endc"]
    return spice.deck(corner, f"oscillator at code {code}, vint {vint} V, vp {vp} V", "\n".join(body)), table


def frequency_of(folder, table):
    data = spice.table(folder / table, ["time", "dd"])
    return measure.frequency(data["time"], data["dd"], 0.0, start=SETTLE)


def sweep(corner, folder, codes, points, loaded=True, probed=()):
    """{code: [frequency at each point]}, and {code: tables} for the probed codes."""
    probes = stress_nodes(corner, loaded) if probed else []
    nodes = sorted({node for _, _, each in probes for node in each if node != "0"})
    jobs, names = [], {}
    for code in codes:
        names[code] = []
        for index, point in enumerate(points):
            name = f"{'osc' if loaded else 'bare'}_{code:02d}_{index}"
            text, table = deck(corner, name, code, point, loaded, nodes if code in probed else ())
            jobs.append((name, text))
            names[code].append(table)
    spice.run_many(jobs, folder)
    found = {code: [frequency_of(folder, table) for table in tables] for code, tables in names.items()}
    return found, {code: names[code] for code in probed}, probes


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

OSC_INSTANCES = (
    ("vco", "xvco", ["vdd", "0", "en", "band5", "band4", "band3", "band2", "band1", "band0",
                     "vp", "vint", "vgate", "ib_vco", "d_p", "d_n", "g_p", "g_n"]),
    ("cml_div2", "xdiv", ["vdd", "0", "rst", "ib_cml", "d_p", "d_n", "i_p", "i_n", "q_p", "q_n"]),
)


def stress_nodes(corner, loaded=True):
    text = corner.netlist.read_text()
    found = []
    for cell, instance, connections in OSC_INSTANCES[:None if loaded else 1]:
        found += netlist.devices(text, cell, instance, connections)
    return found


def stress(folder, tables, devices):
    """Least margin over the probed tables, and the device that sets it."""
    worst = (np.inf, None)
    nodes = sorted({node for _, _, each in devices for node in each if node != "0"})
    for table in tables:
        data = spice.table(folder / table, ["time"] + [f"v({node})" for node in nodes])
        start = data["time"] >= SETTLE / 2
        voltages = {node: data[f"v({node})"][start] for node in nodes}
        voltages["0"] = np.zeros(int(np.count_nonzero(start)))
        worst = min(worst, measure.stress_margin(devices, voltages), key=lambda pair: pair[0])
    return worst


# ------------------------------------------------------------------------------
# Band search and fit
# ------------------------------------------------------------------------------

def search(corner, folder, vint=0.85, vp=0.9):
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


FIT_VINT = (0.50, 0.675, 0.85, 1.025, 1.20)
FIT_VP = (0.70, 0.90, 1.10)
V_I0, V_P0 = 0.85, 0.90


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
