# ------------------------------------------------------------------------------
# tencycles.py : ten reference cycles of the loop on transistors
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from . import measure, oscillator, spice
from .closedloop import EDGE, FIRST_EDGE, PERIOD, RATIO, SOURCE_OHMS, edges_of, reference_pwl

RELEASE_EDGE = 2
KICK = 1e-9
WARM = 8e-9
TEN_ERROR = 100e-12
TEN_CYCLES = 10
TEN_STEP = 5e-12
ENABLE_DELAY = 5.5e-9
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


def run(corner, folder, code, vint):
    """A short run finds the first error with no shift; the full run shifts later ref edges to make it 100 ps."""
    clkbuf = clkbuf_file(folder, os.environ["PDK_ROOT"])
    release = FIRST_EDGE + RELEASE_EDGE * PERIOD
    columns = ["time", "v(ref)", "v(fb)", "v(vp)", "v(vint)", "dd", "i(vdd)"]

    probe_stop = release + PERIOD + 2e-9
    spice.run(ten_deck(corner, code, vint, 0.0, probe_stop, clkbuf), folder / "probe", "ten")
    probe = spice.table(folder / "probe" / "ten.txt", columns)
    start = WARM
    frequency = measure.frequency(probe["time"], probe["dd"], 0.0, start=start, stop=release)
    _, fb = edges_of(probe, corner.vdd / 2, max(probe["v(fb)"]) / 2)
    first = fb[fb > release + PERIOD / 2]
    if first.size == 0:
        raise measure.MeasureError("no feedback edge one period after release")
    natural = first[0] - (release + PERIOD)
    shift = natural - TEN_ERROR

    stop = release + (TEN_CYCLES + 1.3) * PERIOD + shift
    spice.run(ten_deck(corner, code, vint, shift, stop, clkbuf), folder / "full", "ten")
    data = spice.table(folder / "full" / "ten.txt", columns)
    ratio, counts, errors, power = ten_figures(data, corner.vdd, release)
    return frequency, natural, ratio, counts, errors, power, data
