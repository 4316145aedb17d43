# ------------------------------------------------------------------------------
# measure.py : edges, phase error, frequency, overlap and stress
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


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges in the window, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref for each ref edge that has an fb edge within half a period.

    Positive means the feedback edge is late. Returns (ref edge times, errors).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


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
    """Least margin of any device's largest terminal-pair voltage to its rating.

    devices is a list of (name, rating in volts, [node, ...]); voltages maps
    node to an array of samples over the same times. Returns (margin, name).
    """
    if not devices:
        raise MeasureError("no devices to check")
    worst = (math.inf, None)
    for name, rating, nodes in devices:
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise MeasureError(f"{name}: no waveform for {', '.join(missing)}")
        waves = [np.asarray(voltages[node], dtype=float) for node in nodes]
        if any(not np.all(np.isfinite(wave)) for wave in waves):
            raise MeasureError(f"{name}: a terminal voltage is not a number")
        largest = 0.0
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                largest = max(largest, float(np.max(np.abs(waves[first] - waves[second]))))
        margin = rating - largest
        if margin < worst[0]:
            worst = (margin, name)
    return worst
