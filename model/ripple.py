# ------------------------------------------------------------------------------
# ripple.py : added jitter from supply ripple, paths as phasors
# ------------------------------------------------------------------------------

import math

from . import loop
from .parameters import PHASORS

PATHS = ("pushing", "vp", "feedback", "output", "divider")


def phasors(p):
    """Output delay (s) per volt of vdd ripple at ripple_hz, by path, with its phase.

    A later output edge is positive. Frequency ripple is turned into time by
    -df / (j w f0) and then meets the loop as an oscillator disturbance, and
    feedback-path delay meets it as a detector error.
    """
    p.require(PHASORS, "the ripple sum")
    f = p.ripple_hz
    omega = 2 * math.pi * f
    oscillator_side = complex(loop.oscillator_transfer(p, f))
    detector_side = complex(loop.detector_transfer(p, f))

    def frequency_to_time(hz_per_v):
        return -hz_per_v / (1j * omega * p.oscillator_hz)

    return {
        "pushing": frequency_to_time(p.pushing_hz_per_v) * oscillator_side,
        "vp": frequency_to_time(p.kp_hz_per_v * p.vp_per_vdd) * oscillator_side,
        "feedback": -p.feedback_delay_s_per_v_clk * p.vdd_clk_per_vdd * detector_side,
        "output": p.output_delay_s_per_v_clk * p.vdd_clk_per_vdd + p.output_delay_s_per_v,
        "divider": p.divider_delay_s_per_v,
    }


def ripple_pp_ps(p):
    """Added peak-to-peak jitter (ps) at the outputs for ripple_pp_v on vdd, the
    total of every path summed with its phase and each path's own share.

    Images of the loop paths' ripple at multiples of the reference are left out.
    """
    paths = phasors(p)
    shares = {name: p.ripple_pp_v * abs(value) * 1e12 for name, value in paths.items()}
    shares["total"] = p.ripple_pp_v * abs(sum(paths.values())) * 1e12
    return shares
