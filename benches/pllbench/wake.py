# ------------------------------------------------------------------------------
# wake.py : transistor wake runs, hold droop and lock point
# ------------------------------------------------------------------------------

import concurrent.futures
import os
from pathlib import Path

import numpy as np

from . import measure, oscillator, spice, tencycles
from .closedloop import PERIOD

# ==============================================================================
# Constants
# ==============================================================================

# The oscillator starts from the kick at 1 ns and holds its amplitude and
# frequency from about 3 ns, so the release edge comes at 6 ns.
RELEASE = 6e-9
ARM = 1.5e-9
TAIL = 1e-9
PHASES = 4
CLOCK_PERIOD = 0.5e-9
COMPARISONS = 2

# Lock point search
PROBE_CODES = (8, 24, 40, 56)
PROBE_ROUNDS = 3
PROBE_VINT = (0.60, 1.10)

# Hold droop
HOLD_SECONDS = 50e-6
HOLD_SETTLE = 0.5e-6
HOLD_STEP = 50e-9


# ==============================================================================
# Lock point
# ==============================================================================

def code_estimate(frequencies, target=oscillator.TARGET):
    """Code where the frequency meets target, by linear interpolation between probed codes.

    Frequency falls as the code rises. A target outside the probed range gives
    the end code on its side.
    """
    if len(frequencies) < 2:
        raise measure.MeasureError("two or more probed codes are needed for an estimate")
    codes = sorted(frequencies)
    values = [frequencies[code] for code in codes]
    if not all(np.isfinite(values)):
        raise measure.MeasureError("a probed frequency is not a number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise measure.MeasureError("the frequency does not fall as the code rises")
    if target >= values[0]:
        return codes[0]
    if target <= values[-1]:
        return codes[-1]
    for (low, f_low), (high, f_high) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if f_high <= target <= f_low:
            return int(round(low + (f_low - target) * (high - low) / (f_low - f_high)))
    raise measure.MeasureError("no probed interval holds the target")


def nearest_code(frequencies, target=oscillator.TARGET):
    """The probed code nearest target, and whether its neighbours on both sides were probed."""
    if not frequencies:
        raise measure.MeasureError("no probed code")
    code = min(frequencies, key=lambda each: abs(frequencies[each] - target))
    inner = code in (oscillator.CODES[0], oscillator.CODES[-1]) or (code - 1 in frequencies and code + 1 in frequencies)
    return code, inner


def vint_for(points, target=oscillator.TARGET):
    """vint in the window where a parabola through three (vint, frequency) points meets target."""
    if len(points) != 3:
        raise measure.MeasureError("three (vint, frequency) points are needed")
    vints, values = np.array(points, dtype=float).T
    if not (np.all(np.isfinite(vints)) and np.all(np.isfinite(values))) or len(set(vints)) != 3:
        raise measure.MeasureError("the vint points must be three distinct numbers")
    curve = np.polyfit(vints, values - target, 2)
    low, high = oscillator.FIT_VINT[0], oscillator.FIT_VINT[-1]
    f_low, f_high = np.polyval(curve, low), np.polyval(curve, high)
    if f_low * f_high > 0:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz lies outside the window at this code")
    for _ in range(60):
        middle = (low + high) / 2
        value = np.polyval(curve, middle)
        if value * f_low > 0:
            low, f_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def lock_point(corner, folder):
    """Code nearest 4.0 GHz at vmid and vref, then vint that puts it on 4.0 GHz."""
    folder = Path(folder)
    vp = oscillator.V_P0
    seen = {}

    def probe(codes):
        codes = sorted({min(max(code, oscillator.CODES[0]), oscillator.CODES[-1]) for code in codes} - set(seen))
        if codes:
            found, _, _ = oscillator.sweep(corner, folder, codes, [(oscillator.V_I0, vp)])
            seen.update({code: values[0] for code, values in found.items()})

    probe(PROBE_CODES)
    for _ in range(PROBE_ROUNDS):
        estimate = code_estimate(seen)
        probe([estimate - 1, estimate, estimate + 1])
        code, inner = nearest_code(seen)
        if inner:
            break
    else:
        raise measure.MeasureError(f"the search did not settle on a code in {PROBE_ROUNDS} rounds")

    found, _, _ = oscillator.sweep(corner, folder / "vint", [code], [(vint, vp) for vint in PROBE_VINT])
    points = [(oscillator.V_I0, seen[code])] + list(zip(PROBE_VINT, found[code]))
    return code, vint_for(points), seen[code]


# ==============================================================================
# Wake runs
# ==============================================================================

def phases(count=PHASES):
    """Reference delays spread evenly over one 2.0 GHz period."""
    if count < 1:
        raise measure.MeasureError("at least one phase point is needed")
    return [index * CLOCK_PERIOD / count for index in range(count)]


def wake_deck(corner, code, vint, phase, clkbuf):
    release = RELEASE + phase
    stop = release + COMPARISONS * PERIOD + TAIL
    edges = [release + index * PERIOD for index in range(COMPARISONS + 1)]
    return tencycles.top_deck(corner, f"wake with the reference {phase * 1e12:.1f} ps late", code, vint,
                              edges, release, stop, clkbuf, arm=ARM)


def wake_figures(data, vdd, release):
    """First and second comparison errors, vp swing from release, and when run rose.

    run must rise on the falling reference edge after release, that is between
    half a period and one period after it.
    """
    time = data["time"]
    ref = tencycles.reference_edges(data, vdd, release)
    fb = tencycles.feedback_edges(data, release)
    errors = tencycles.comparisons(ref, fb, COMPARISONS)
    swing = vp_swing(time, data["v(vp)"], release)
    run = measure.crossings(time, data["v(run)"], float(np.max(data["v(run)"])) / 2, "rise")
    run = run[run > release]
    if run.size == 0 or not (PERIOD / 2 < run[0] - release < PERIOD):
        raise measure.MeasureError("run did not rise on the falling reference edge after release")
    return errors, swing, run[0] - release


def waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("a waveform needs two or more points and equal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the waveform is not finite or its time does not rise")
    return time, value


def vp_swing(time, vp, start):
    """Largest departure of vp from its value at start, over the rest of the run."""
    time, vp = waveform(time, vp)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("the start lies outside the run")
    origin = float(np.interp(start, time, vp))
    return float(np.max(np.abs(vp[time >= start] - origin)))


def extremes(first_errors, period=CLOCK_PERIOD):
    """Bounds on the most early and most late first error over the whole period.

    The first error falls by one ps for each ps of phase and wraps once over
    the 2.0 GHz period, so its values over the period span exactly one
    period. The most early error then lies above the latest sample less the
    period, and the most late below the earliest sample plus the period.
    Sampled errors that span a period or more cannot come from one wrap.
    """
    values = np.asarray(first_errors, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("two or more first errors are needed, each a number")
    if np.max(values) - np.min(values) >= period:
        raise measure.MeasureError(f"the first errors span {(np.max(values) - np.min(values)) * 1e12:.1f} ps, "
                                   f"a period or more")
    return float(np.max(values) - period), float(np.min(values) + period)


def sweep(corner, folder, code, vint, count=PHASES, workers=spice.WORKERS, extra=()):
    """Wake runs over one 2.0 GHz period of oscillator phase.

    extra holds further (name, deck) jobs that share the pool. They start
    first, so that the longer of them overlaps the wake runs.
    """
    folder = Path(folder)
    clkbuf = tencycles.clkbuf_file(folder, os.environ["PDK_ROOT"])
    offsets = phases(count)
    jobs = [(f"wake_{index}", wake_deck(corner, code, vint, phase, clkbuf)) for index, phase in enumerate(offsets)]
    names = [name for name, _ in jobs]
    jobs = list(extra) + jobs

    def one(name, text):
        spice.run(text, folder / name, "top")

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(one, name, text) for name, text in jobs]
        for future in futures:
            future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    points = []
    for name, phase in zip(names, offsets):
        data = spice.table(folder / name / "top.txt", tencycles.COLUMNS)
        errors, swing, run = wake_figures(data, corner.vdd, RELEASE + phase)
        points.append({"phase": phase, "errors": errors, "swing": swing, "run": run})
    return points


# ==============================================================================
# Hold droop
# ==============================================================================

def droop_deck(corner, code, vint, seconds=HOLD_SECONDS):
    """pll_top in standby from t = 0: oscillator off, divider held, hold asserted.

    The reference is held low, because the detector is disabled and its
    outputs stay low whatever the reference does, and a toggling reference
    would keep the time step at picoseconds for the whole hold.
    """
    bits = oscillator.bands(code)
    stop = HOLD_SETTLE + seconds
    body = [
        ".option method=trap noopiter",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vvcoen vco_en 0 0",
        "vrst rst 0 {vdd}",
        "varm arm 0 0",
        "vhold hold 0 {vdd}",
        "vpreset preset 0 0",
        f"rref ref 0 {tencycles.SOURCE_OHMS}",
    ]
    body += [f"vband{5 - index} band{5 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)]
    body += [
        "xpll vdd 0 ref en vco_en rst arm hold preset band5 band4 band3 band2 band1 band0 "
        "clk_0 clk_90 clk_180 clk_270 fb run vp vint pll_top",
    ]
    body += [f"cload_{name} {name} 0 {oscillator.PHASE_LOAD}" for name in ("clk_0", "clk_90", "clk_180", "clk_270")]
    body += [
        f".ic v(vint)={vint:.6f} v(vp)={tencycles.VP_START}",
        tencycles.NODESET,
        ".save v(vint) v(run)",
        f".tran {HOLD_STEP / 10:.3e} {stop:.6e} 0 {HOLD_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata hold.txt v(vint) v(run)",
        ".endc",
    ]
    return spice.deck(corner, "standby hold of vint", "\n".join(body), [tencycles.TOP])


def droop(time, vint, start=HOLD_SETTLE, seconds=HOLD_SECONDS):
    """Fall of vint over seconds from start, positive when vint falls."""
    time, vint = waveform(time, vint)
    stop = start + seconds
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the hold window lies outside the run")
    return float(np.interp(start, time, vint) - np.interp(stop, time, vint))


def hold_droop(folder):
    data = spice.table(Path(folder) / "hold" / "hold.txt", ["time", "v(vint)", "v(run)"])
    if float(np.max(data["v(run)"])) > 0.1:
        raise measure.MeasureError("run rose during the hold")
    return droop(data["time"], data["v(vint)"])
