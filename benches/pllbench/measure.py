# ------------------------------------------------------------------------------
# measure.py : edges, amplitude, phase error, overlap and stress
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_edges(time, value, level, start=None, stop=None):
    """Rising crossings inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def edge_frequency(edges):
    """Mean frequency of a run of rising edges."""
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges in the window, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    return edge_frequency(window_edges(time, value, level, start, stop))


def cycles_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def cycle_amplitudes(time, value, level=0.0, start=None, stop=None):
    """Half the peak-to-peak swing of every whole cycle between rising crossings.

    Returns (mid-cycle times, amplitudes).
    """
    time, value = _checked(time, value)
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges, too few for a cycle")
    middles, amplitudes = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time > first) & (time < second)
        if not np.any(inside):
            raise MeasureError("a cycle holds no samples")
        samples = value[inside]
        middles.append((first + second) / 2)
        amplitudes.append((samples.max() - samples.min()) / 2)
    return np.array(middles), np.array(amplitudes)


def steady_amplitude(time, value, start, stop, floor, change, level=0.0):
    """Mean cycle amplitude over [start, stop], which must be above floor and steady.

    The window is split in two halves, and the mean amplitudes of the halves
    may differ by at most change (a fraction of the first half's).
    """
    if not stop > start:
        raise MeasureError("the amplitude window is empty")
    middles, amplitudes = cycle_amplitudes(time, value, level, start, stop)
    half = (start + stop) / 2
    first, second = amplitudes[middles < half], amplitudes[middles >= half]
    if first.size < 2 or second.size < 2:
        raise MeasureError("too few cycles in a half of the amplitude window")
    low = float(amplitudes.min())
    if low < floor:
        raise MeasureError(f"a cycle amplitude of {low:.4f} V lies under the {floor:.4f} V floor")
    moved = abs(second.mean() - first.mean()) / first.mean()
    if moved > change:
        raise MeasureError(f"the amplitude moved by {100 * moved:.1f} % between the halves of the window")
    return float(amplitudes.mean())


def settling_time(times, amplitudes, final, tolerance):
    """First time from which every amplitude stays within tolerance of final."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if times.size == 0 or times.shape != amplitudes.shape:
        raise MeasureError("times and amplitudes must be non-empty and of equal length")
    if final <= 0:
        raise MeasureError("the final amplitude must be positive")
    outside = np.nonzero(np.abs(amplitudes - final) > tolerance * final)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("the amplitude is not within tolerance at the end of the run")
    return float(times[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Averages and charge
# ------------------------------------------------------------------------------

def cycle_mean(time, value, edges):
    """Time average of value from the first to the last of the given edges."""
    time, value = _checked(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("at least two edges are needed for a cycle mean")
    start, stop = float(edges[0]), float(edges[-1])
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError("the edges lie outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sample = np.interp(grid, time, value)
    return float(np.trapezoid(sample, grid) / (stop - start))


def charge(time, current):
    """Running integral of a current from the first sample, by trapezoids."""
    time, current = _checked(time, current)
    steps = np.diff(time) * (current[:-1] + current[1:]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def delivered_charge(time, current, before, after, period):
    """Charge delivered between two times, each read as a mean over one period before it.

    The mean over a whole period of the oscillation removes the ripple that
    the oscillator puts on a tuning source's current.
    """
    if period <= 0 or not after > before:
        raise MeasureError("the period must be positive and after must follow before")
    total = charge(time, current)
    early = cycle_mean(time, total, [before - period, before])
    late = cycle_mean(time, total, [after - period, after])
    return late - early


def gain(input_low, input_high, output_low, output_high):
    """Slope of an output between two input values."""
    if input_high == input_low:
        raise MeasureError("the two input values are equal")
    return (output_high - output_low) / (input_high - input_low)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref for every ref edge, from the fb edge nearest to it.

    Positive means the feedback edge is late. A ref edge with no fb edge within
    half a period raises, so callers pass only the ref edges they compare.
    Returns (ref edge times, errors).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise MeasureError(f"the reference edge at {edge:.6e} s has no feedback edge within half a period")
        errors.append(nearest - edge)
    return ref_edges.copy(), np.array(errors)


def settled(errors, count=16):
    """Mean and peak-to-peak of the last count errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasureError(f"{errors.size} comparisons, fewer than the {count} needed")
    tail = errors[-count:]
    return float(np.mean(tail)), float(np.ptp(tail))


def correction_sign(errors):
    """+1 when the error moves toward zero from its start, -1 when it moves away.

    The slope of a straight-line fit over the comparisons is compared with the
    sign of the first error, which must not be zero.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3:
        raise MeasureError("at least three comparisons are needed for a correction")
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so no correction is owed")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    if slope == 0:
        raise MeasureError("the error does not move")
    return 1 if slope * errors[0] < 0 else -1


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def tone_amplitude(time, value, tone, start, cycles):
    """Amplitude of one tone over a whole number of its cycles from start."""
    time, value = _checked(time, value)
    stop = start + cycles / tone
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    sample = np.interp(grid, time, value)
    phasor = np.mean(sample * np.exp(-2j * math.pi * tone * grid))
    return 2 * abs(phasor)


def spur_dbc(amplitudes_and_gains, reference):
    """Reference spur of an FM carrier, from tune-node ripple amplitudes and gains (Hz/V)."""
    deviation = sum(amplitude * gain for amplitude, gain in amplitudes_and_gains)
    if deviation <= 0:
        raise MeasureError("no ripple on the tuning nodes, so no spur can be given")
    return 20 * math.log10(deviation / (2 * reference))


# ------------------------------------------------------------------------------
# Bank overlap
# ------------------------------------------------------------------------------

def code_overlap(ranges):
    """Least overlap of adjacent codes, in percent of the narrower range.

    ranges maps code to (lowest, highest) frequency over the tuning window.
    """
    if len(ranges) < 2:
        raise MeasureError("at least two codes are needed for an overlap")
    codes = sorted(ranges)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("the codes are not consecutive")
    least = math.inf
    for code in codes[:-1]:
        low_a, high_a = ranges[code]
        low_b, high_b = ranges[code + 1]
        if not (high_a > low_a and high_b > low_b):
            raise MeasureError(f"code {code} or {code + 1} has no tuning range")
        shared = min(high_a, high_b) - max(low_a, low_b)
        least = min(least, 100 * shared / min(high_a - low_a, high_b - low_b))
    return least


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def stress_margin(devices, voltages):
    """Least margin of any rated terminal pair's largest voltage to its rating.

    devices is a list of (name, [(node, node, rating in volts), ...]); voltages
    maps node to an array of samples over the same times. Returns
    (margin, "name node-node").
    """
    if not devices:
        raise MeasureError("no devices to check")
    worst = (math.inf, None)
    for name, pairs in devices:
        if not pairs:
            raise MeasureError(f"{name} has no rated terminal pair")
        for first, second, rating in pairs:
            missing = [node for node in (first, second) if node not in voltages]
            if missing:
                raise MeasureError(f"{name}: no waveform for {', '.join(missing)}")
            difference = np.asarray(voltages[first], dtype=float) - np.asarray(voltages[second], dtype=float)
            if difference.size == 0 or not np.all(np.isfinite(difference)):
                raise MeasureError(f"{name}: a terminal voltage is empty or not a number")
            margin = rating - float(np.max(np.abs(difference)))
            if margin < worst[0]:
                worst = (margin, f"{name} {first}-{second}")
    return worst
