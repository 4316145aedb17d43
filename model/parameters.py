# ------------------------------------------------------------------------------
# parameters.py : loop constants, noise sources and ripple paths
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
from pathlib import Path


class ModelError(ValueError):
    """A parameter set or a sequence that the model cannot use."""


# Ripple phasors are complex, every other field is a real number.
PHASORS = (
    "pushing_hz_per_v",
    "vdd_clk_per_vdd",
    "output_delay_s_per_v_clk",
    "output_delay_s_per_v",
    "feedback_delay_s_per_v_clk",
    "divider_delay_s_per_v",
    "vp_per_vdd",
)

# Groups that only some figures need, so a set may leave them out
NOISE = ("ip_noise_a_per_rthz", "ii_noise_a_per_rthz", "pump_flicker_corner_hz", "vp_noise_v_per_rthz",
         "vgate_noise_v_per_rthz", "oscillator_noise_dbc_per_hz", "detector_jitter_s", "output_jitter_s")
STANDBY = ("hold_droop_v", "wake_early_s", "wake_late_s", "startup_s", "release_s")
OPTIONAL = NOISE + PHASORS + STANDBY

# Fields that must be strictly positive. Ki may be zero, at a lock point on
# the flat end of the integral curve.
POSITIVE = (
    "reference_hz", "ratio", "kp_hz_per_v", "ip_a", "ii_a",
    "r_ohm", "cp_f", "ci_f", "reset_s", "ripple_hz", "ripple_pp_v",
    "kp_fast_share", "kp_bias_tau_s", "ki_fast_share", "ki_bias_tau_s",
)


@dataclasses.dataclass(frozen=True)
class Parameters:

    # ------------------------------------------------------------------------------
    # Loop constants
    # ------------------------------------------------------------------------------

    kp_hz_per_v:  float
    ki_hz_per_v:  float
    ip_a:         float
    ii_a:         float
    r_ohm:        float
    # vp's whole capacitance to AC ground, varactor and wire included
    cp_f:         float
    ci_f:         float
    reset_s:      float
    # from the oscillator's edge to the feedback edge at the detector
    loop_delay_s: float

    # ------------------------------------------------------------------------------
    # Tuning response
    # ------------------------------------------------------------------------------

    # Each input reaches its varactor through a bias node, so its gain is
    # K (1 + s a tau) / (1 + s tau): the fast share a at once and the rest
    # through the node's time constant. Kp and Ki above are settled gains.
    # A set has no default here, so that no loop row is taken at a = 1 by
    # omission.
    kp_fast_share:  float
    kp_bias_tau_s:  float
    ki_fast_share:  float
    ki_bias_tau_s:  float

    # ------------------------------------------------------------------------------
    # Noise sources
    # ------------------------------------------------------------------------------

    # UP and DN sources together, while both are on in the reset overlap
    ip_noise_a_per_rthz:          float = None
    ii_noise_a_per_rthz:          float = None
    pump_flicker_corner_hz:       float = None
    # in series with R, so it reaches vp through R and Cp
    vp_noise_v_per_rthz:          float = None
    # after vgate's own filter, seen by both varactors
    vgate_noise_v_per_rthz:       float = None
    # (offset Hz, dBc/Hz) pairs of the free-running 4.0 GHz oscillator
    oscillator_noise_dbc_per_hz:  tuple = None
    detector_jitter_s:            float = None
    output_jitter_s:              float = None

    # ------------------------------------------------------------------------------
    # Ripple paths, phasors at ripple_hz
    # ------------------------------------------------------------------------------

    pushing_hz_per_v:            complex = None
    vdd_clk_per_vdd:             complex = None
    output_delay_s_per_v_clk:    complex = None
    output_delay_s_per_v:        complex = None
    feedback_delay_s_per_v_clk:  complex = None
    divider_delay_s_per_v:       complex = None
    vp_per_vdd:                  complex = None

    # ------------------------------------------------------------------------------
    # Standby and wake
    # ------------------------------------------------------------------------------

    # Positive when vint has fallen over the standby. Only the relock needs
    # these, so a set for the loop rows may leave them out.
    hold_droop_v:   float = None
    wake_early_s:   float = None
    wake_late_s:    float = None
    startup_s:      float = None
    # divider release after the wake request, from the logic's timeline
    release_s:      float = None

    # ------------------------------------------------------------------------------
    # Frequency plan and ripple test
    # ------------------------------------------------------------------------------

    reference_hz:   float = 125e6
    ratio:          int   = 32
    ripple_hz:      float = 20e6
    ripple_pp_v:    float = 0.030

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in OPTIONAL and value is None:
                continue
            if field.name == "oscillator_noise_dbc_per_hz":
                points = tuple((float(offset), float(level)) for offset, level in value)
                object.__setattr__(self, field.name, points)
                continue
            if field.name in PHASORS:
                value = complex(value)
            elif field.name == "ratio":
                if int(value) != value:
                    raise ModelError(f"ratio must be a whole number, not {value}")
                value = int(value)
            else:
                value = float(value)
            if not (math.isfinite(abs(value))):
                raise ModelError(f"{field.name} is not a finite number")
            object.__setattr__(self, field.name, value)

        for name in POSITIVE:
            if getattr(self, name) is None or getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("ki_hz_per_v", "loop_delay_s", "ip_noise_a_per_rthz", "ii_noise_a_per_rthz", "pump_flicker_corner_hz",
                     "vp_noise_v_per_rthz", "vgate_noise_v_per_rthz", "detector_jitter_s", "output_jitter_s",
                     "startup_s", "release_s"):
            if getattr(self, name) is not None and getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        if None not in (self.wake_early_s, self.wake_late_s) and self.wake_early_s > self.wake_late_s:
            raise ModelError("wake_early_s lies after wake_late_s")
        if None not in (self.startup_s, self.release_s) and self.release_s < self.startup_s:
            raise ModelError("the divider is released before the oscillator has started")

        if self.oscillator_noise_dbc_per_hz is None:
            return
        offsets = [offset for offset, _ in self.oscillator_noise_dbc_per_hz]
        levels = [level for _, level in self.oscillator_noise_dbc_per_hz]
        if len(offsets) < 2:
            raise ModelError("the oscillator noise needs at least two points")
        if not all(math.isfinite(value) for value in offsets + levels):
            raise ModelError("the oscillator noise holds a value that is not a number")
        if offsets[0] <= 0 or any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
            raise ModelError("oscillator noise offsets must be positive and rise strictly")

    # ------------------------------------------------------------------------------
    # Derived quantities
    # ------------------------------------------------------------------------------

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def oscillator_hz(self):
        return self.ratio * self.reference_hz

    @property
    def tau_s(self):
        return self.r_ohm * self.cp_f

    def require(self, names, what):
        """Raise unless every field in names is given."""
        missing = [name for name in names if getattr(self, name) is None]
        if missing:
            raise ModelError(f"{what} needs {', '.join(missing)}")

    def standby(self):
        self.require(STANDBY, "the relock")

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


# ------------------------------------------------------------------------------
# Saved sets
# ------------------------------------------------------------------------------

def as_dict(parameters):
    record = {}
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if value is None:
            pass
        elif field.name in PHASORS:
            value = [value.real, value.imag]
        elif field.name == "oscillator_noise_dbc_per_hz":
            value = [list(point) for point in value]
        record[field.name] = value
    return record


def from_dict(record):
    names = {field.name for field in dataclasses.fields(Parameters)}
    unknown = set(record) - names
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(sorted(unknown))}")
    values = dict(record)
    for name in PHASORS:
        if values.get(name) is not None:
            pair = values[name]
            if not isinstance(pair, (list, tuple)) or len(pair) != 2:
                raise ModelError(f"{name} must be a [real, imaginary] pair")
            values[name] = complex(float(pair[0]), float(pair[1]))
    try:
        return Parameters(**values)
    except TypeError as error:
        raise ModelError(str(error)) from None


def save(parameters, path):
    Path(path).write_text(json.dumps(as_dict(parameters), indent=2) + "\n")


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read a parameter set from {path}: {error}") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path} does not hold a parameter set")
    return from_dict(record)
