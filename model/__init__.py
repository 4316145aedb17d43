# ------------------------------------------------------------------------------
# __init__.py : phase-domain model of the loop
# ------------------------------------------------------------------------------

from .compare import agreement_pct
from .loop import bandwidth_mhz, crossover, filter_for, open_loop, phase_margin_deg, spread
from .noise import jitter, output_phase_noise
from .parameters import ModelError, Parameters, load, save
from .report import report
from .timeline import WakeTimeline
from .timeline import read as read_timeline
from .ripple import ripple_pp_ps
from .transient import Tuning, frequency_step, phase_step, relock, simulate, wake
from .worst import highest, lock_points, lowest, nearest_limit

__all__ = [
    "ModelError", "Parameters", "Tuning", "WakeTimeline", "agreement_pct", "bandwidth_mhz", "crossover",
    "filter_for", "frequency_step", "highest", "jitter", "load", "lock_points", "lowest", "nearest_limit",
    "open_loop", "output_phase_noise", "phase_margin_deg", "phase_step", "read_timeline", "relock", "report",
    "ripple_pp_ps", "save", "simulate", "spread", "wake",
]
