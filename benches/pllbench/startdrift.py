# ------------------------------------------------------------------------------
# startdrift.py : oscillator frequency after its enable, from standby
# ------------------------------------------------------------------------------

import numpy as np

from . import measure, oscillator, spice

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# The run starts from the standby operating point (bias on, vco_en low) and
# raises vco_en through the logic's 200 ohm. The oscillator grows from the
# tank's noise, as in the osc bench's start-up run. The noise stops once the
# swing has grown, because every point of its PWL is a breakpoint: over the
# whole run it doubled the CPU.
SPAN = 2e-6
RUN = 200e-9
NOISE = oscillator.STARTUP_NOISE
# A run whose tail still moves is run once more from standby for LONG_RUN and
# judged on that run's own tail. At ff, 1.89 V, 125 C with high passives the
# wake bypass opens 122 ns after the enable, and its edge kicks vgl, vph and
# vlow by 0.1 mV to 0.4 mV through the tank's common mode. The frequency then
# recovers by 0.15 MHz with a time constant of 21 ns, which a tail from 150 ns
# reads as 1.0 MHz/us. From 400 ns the tail starts 230 ns after the bypass
# opens.
LONG_RUN = 400e-9
STEP = oscillator.STEP

# Bias nodes behind the oscillator's slow filters. Each must have stopped
# moving by the end of the run, because the frequency is taken as constant
# from there. The varactors' coupled nodes and the bank settle within tens
# of ns on vgl and vlow, and their cycle means scatter by about 0.5 mV, so
# they are not judged themselves.
SLOW_NODES = ("ct_g", "ct_d", "xvco.ct_ref", "xvco.vgl", "xvco.vlow", "xvco.tgate")

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Cycle frequencies are averaged over bins of about eight cycles, which
# removes the cycle-to-cycle scatter of a 5 ps step. The last TAIL of the run
# gives the settled frequency and the final test, so it must start well after
# the oscillator's wake bypass has opened (about 90 ns after the enable at tt,
# 110 ns at ss, 122 ns at ff with high passives), since the frequency then
# settles with a time constant of about 12 ns (ss at 125 C) to 21 ns (ff with
# high passives). The bins scatter by about 23 kHz about a line, so
# a tail of N bins over T gives the slope a spread of 23 kHz * sqrt(12 / N) / T:
# 0.69 MHz/us over 30 ns, 0.32 MHz/us over 50 ns. In a 150 ns run with a 30 ns
# tail the ss run read -1.095 MHz/us (CI run of commit 72122ce).
BIN = 2e-9
TAIL = 50e-9
# Within TAIL the frequency may drift by at most FREQUENCY_SLOPE, and no slow
# node by more than NODE_SLOPE. At the settled frequencies of the
# oscillator's tuning, 0.1 V/us on a varactor bias is about 10 MHz/us, so a
# node moving at NODE_SLOPE moves the frequency by well under 0.1 MHz/us.
FREQUENCY_SLOPE = 1e12
NODE_SLOPE = 5e3
# A node swings with the tank, so it is judged on its means over whole
# cycles.
GRID = 10e-9


class StillMoving(measure.MeasureError):
    """A run from standby whose frequency or a slow node still moves over its tail."""


def start_job(corner, code, vint, vp, stop=RUN, suffix=""):
    """Deck of the oscillator from standby, vco_en rising at ENABLE_TIME, with the slow nodes written."""
    name = f"start_{code:02d}{suffix}"
    total = oscillator.ENABLE_TIME + stop
    body = oscillator.source_lines(code, vint, vp, enable=False)
    body += [f"vensource vco_en_source 0 pwl(0 0 {oscillator.ENABLE_TIME:.4e} 0 "
             f"{oscillator.ENABLE_TIME + oscillator.ENABLE_EDGE:.4e} {{vdd}})",
             f"renable vco_en_source vco_en {oscillator.ENABLE_OHMS}",
             "cwire_enable vco_en 0 20f"]
    body += oscillator.stage_lines(corner) + ["* tank noise", oscillator.noise_source(corner, oscillator.ENABLE_TIME + NOISE)]
    body += oscillator.control_lines(total, f"{name}.txt", ["dd"] + [f"v({node})" for node in SLOW_NODES])
    return name, spice.deck(corner, f"oscillator from standby at code {code}", "\n".join(body))


def cycle_frequencies(time, dd, start):
    """(mid-cycle times, frequencies) of every whole cycle after start whose swing is above the floor."""
    middles, amplitudes = measure.cycle_amplitudes(time, dd, 0.0, start=start)
    edges = measure.window_edges(time, dd, 0.0, start)
    frequencies = 1 / np.diff(edges)
    running = amplitudes >= oscillator.AMPLITUDE_FLOOR
    if not np.any(running):
        raise measure.MeasureError("the swing never reaches the amplitude floor after the enable")
    first = int(np.argmax(running))
    if not np.all(running[first:]):
        raise measure.MeasureError("the swing falls under the amplitude floor after it had grown")
    return middles[first:], frequencies[first:]


def binned(times, values, width):
    """Means of values over consecutive bins of width, from the first time on."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2:
        raise measure.MeasureError("too few cycles to bin")
    index = np.floor((times - times[0]) / width).astype(int)
    counts = np.bincount(index)
    keep = counts > 0
    centres = np.bincount(index, times)[keep] / counts[keep]
    means = np.bincount(index, values)[keep] / counts[keep]
    return centres, means


def slope(times, values):
    """Least-squares slope of values against times."""
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise measure.MeasureError("too few points for a slope")
    return float(np.polyfit(times - times.mean(), np.asarray(values, dtype=float), 1)[0])


def node_means(time, value, edges, stop, grid=GRID):
    """Means of a node over the whole cycles of consecutive windows of grid ending at stop, oldest first."""
    ends = stop - grid * np.arange(int(round(TAIL / grid)), -1, -1)
    middles, means = [], []
    for low, high in zip(ends[:-1], ends[1:]):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 2:
            raise measure.MeasureError(f"no whole cycle from {low * 1e9:.1f} ns to {high * 1e9:.1f} ns")
        middles.append((inside[0] + inside[-1]) / 2)
        means.append(measure.cycle_mean(time, value, inside))
    return np.array(middles), np.array(means)


def offsets(time, dd, nodes, enable=oscillator.ENABLE_TIME, span=SPAN):
    """{"times_s", "offset_hz"} from a run from standby, the settled frequency taken from its tail.

    Times count from the enable's mid-edge. The offset is held at zero from
    the end of the run to span, once the frequency and every slow node are
    shown to have stopped moving over the tail.
    """
    time = np.asarray(time, dtype=float)
    stop = float(time[-1])
    if stop - enable < TAIL + BIN:
        raise measure.MeasureError("the run is too short for a settled tail")
    middles, frequencies = cycle_frequencies(time, dd, enable)
    centres, means = binned(middles, frequencies, BIN)
    tail = centres >= stop - TAIL
    if np.count_nonzero(tail) < 3:
        raise measure.MeasureError("the swing has not grown before the tail of the run")
    rate = slope(centres[tail], means[tail])
    if abs(rate) > FREQUENCY_SLOPE:
        raise StillMoving(f"the frequency still moves by {rate / 1e12:+.3f} MHz/us at the end of the run")
    edges = measure.window_edges(time, dd, 0.0, stop - TAIL, stop)
    for name, value in nodes.items():
        grid_times, grid_means = node_means(time, value, edges, stop)
        moving = slope(grid_times, grid_means)
        if abs(moving) > NODE_SLOPE:
            raise StillMoving(f"{name} still moves by {moving / 1e3:+.2f} mV/us at the end of the run")
    settled = float(np.mean(means[tail]))
    edge = enable + oscillator.ENABLE_EDGE / 2
    times = np.append(centres - edge, span)
    offset = np.append(means - settled, 0.0)
    if times[-2] >= span:
        raise measure.MeasureError("the run reaches past the span")
    return {"times_s": times, "offset_hz": offset}


def read_start(folder, name):
    """The offsets of a run from standby, with its start-up time ("startup_s") from the same run."""
    columns = ["time", "dd"] + [f"v({node})" for node in SLOW_NODES]
    data = spice.table(folder / f"{name}.txt", columns)
    found = offsets(data["time"], data["dd"], {node: data[f"v({node})"] for node in SLOW_NODES})
    found["startup_s"] = oscillator.startup_from(data["time"], data["dd"])
    return found


def frequency_after_start(corner, folder, code, vint, vp=oscillator.V_P0):
    """Frequency less its settled value after vco_en rises from standby, over 0 to 2 us.

    Returns {"times_s": array, "offset_hz": array, "startup_s": seconds,
    "run_s": seconds}. The first time is the first whole cycle whose swing is
    above the amplitude floor, and the last is 2 us, with the offset held at
    zero from the end of the run. The start-up time is the osc bench's, from
    the enable's mid-edge until the swing stays within 10 % of its value at
    the end of the run read. A run of RUN whose tail still moves is followed
    by one of LONG_RUN, which must settle.
    """
    began = spice.cpu_seconds()
    name, text = start_job(corner, code, vint, vp)
    spice.run(text, folder, name)
    try:
        found = read_start(folder, name)
        found["run_s"] = RUN
    except StillMoving as error:
        print(f"# start drift at code {code}: {error} ({RUN * 1e9:.0f} ns), "
              f"run again for {LONG_RUN * 1e9:.0f} ns", flush=True)
        name, text = start_job(corner, code, vint, vp, stop=LONG_RUN, suffix="_long")
        spice.run(text, folder, name)
        try:
            found = read_start(folder, name)
        except StillMoving as again:
            raise StillMoving(f"{again} ({LONG_RUN * 1e9:.0f} ns), as in the run before it: {error} "
                              f"({RUN * 1e9:.0f} ns)") from None
        found["run_s"] = LONG_RUN
    print(f"# start drift at code {code}: {found['run_s'] * 1e9:.0f} ns run, "
          f"cpu {spice.cpu_seconds() - began:.1f} s", flush=True)
    return found
