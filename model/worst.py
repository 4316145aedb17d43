# ------------------------------------------------------------------------------
# worst.py : worst figure over the lock points of the window
# ------------------------------------------------------------------------------

import math

from . import loop
from .parameters import ModelError


def _checked(figures, name):
    if not figures:
        raise ModelError(f"no lock point gives a {name}")
    for label, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"the {name} at lock point {label} is not a number")
    return figures


def lowest(figures, name="figure"):
    """(label, value) of the smallest figure; the first given wins a tie."""
    label = min(_checked(figures, name), key=figures.get)
    return label, figures[label]


def highest(figures, name="figure"):
    """(label, value) of the largest figure; the first given wins a tie."""
    label = max(_checked(figures, name), key=figures.get)
    return label, figures[label]


def nearest_limit(figures, low, high, name="figure"):
    """(label, value) of the figure nearest either limit of a two-sided row.

    A figure outside the limits has negative room and is always the worst.
    """
    if not low < high:
        raise ModelError(f"the limits {low} and {high} do not rise")
    _checked(figures, name)
    label = min(figures, key=lambda key: min(figures[key] - low, high - figures[key]))
    return label, figures[label]


def lock_points(sets, bandwidth_low_hz, bandwidth_high_hz):
    """Crossover and margin at each lock point, and the worst of each.

    sets maps a lock point's label to the parameter set with the local gains
    there. The bandwidth row has two limits, so its worst is the crossover
    nearest either of them, while the margin's worst is simply the lowest.
    """
    if not sets:
        raise ModelError("no lock point to take a worst over")
    found = {label: loop.crossover(p) for label, p in sets.items()}
    bandwidth = {label: fc for label, (fc, _) in found.items()}
    margin = {label: degrees for label, (_, degrees) in found.items()}
    return {
        "bandwidth_hz": bandwidth,
        "phase_margin_deg": margin,
        "worst_bandwidth": nearest_limit(bandwidth, bandwidth_low_hz, bandwidth_high_hz, "bandwidth"),
        "worst_margin": lowest(margin, "phase margin"),
    }
