# ------------------------------------------------------------------------------
# noise.py : random jitter estimate at the 2.0 GHz outputs
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy import integrate

from . import loop
from .parameters import NOISE, ModelError

LOW_HZ = 10e3
HIGH_HZ = 100e6
POINTS = 4000
SOURCES = ("oscillator", "pumps", "filter", "bias", "detector", "output")


# ------------------------------------------------------------------------------
# Source spectra
# ------------------------------------------------------------------------------

def oscillator_dbc(p, frequency_hz):
    """L(f) of the free-running oscillator, straight lines in dB against log f
    between the given points and beyond the ends."""
    offsets = np.log10([offset for offset, _ in p.oscillator_noise_dbc_per_hz])
    levels = np.array([level for _, level in p.oscillator_noise_dbc_per_hz])
    x = np.log10(np.asarray(frequency_hz, dtype=float))
    inside = np.interp(x, offsets, levels)
    below = levels[0] + (x - offsets[0]) * (levels[1] - levels[0]) / (offsets[1] - offsets[0])
    above = levels[-1] + (x - offsets[-1]) * (levels[-1] - levels[-2]) / (offsets[-1] - offsets[-2])
    return np.where(x < offsets[0], below, np.where(x > offsets[-1], above, inside))


def time_psd(dbc_per_hz, carrier_hz):
    """Single-sided time-jitter density (s^2/Hz) of a phase noise L(f), S_x = 2 L / (2 pi fc)^2."""
    return 2 * 10 ** (np.asarray(dbc_per_hz) / 10) / (2 * math.pi * carrier_hz) ** 2


def tuning_psd(p, frequency_hz, gain_hz_per_v, volts_per_rthz):
    """Oscillator time-jitter density from white noise on a tuning input, (|K| v / (2 pi f f0))^2."""
    return (np.abs(gain_hz_per_v) * volts_per_rthz / (2 * math.pi * frequency_hz * p.oscillator_hz)) ** 2


def bias_gain(p, frequency_hz):
    """Gain in Hz/V from vgate to the oscillator.

    vgate reaches each varactor's coupled side through its bias resistor, so
    it is filtered by the pole of that input's doublet, K / (1 + s tau).
    """
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return p.kp_hz_per_v / (1 + s * p.kp_bias_tau_s) + p.ki_hz_per_v / (1 + s * p.ki_bias_tau_s)


def pump_psd(p, frequency_hz, amps_per_rthz, current_a):
    """Equivalent detector error density of one pump's noise, on for reset_s each cycle.

    White noise aliases through the gating, flicker is only sampled:
    S_w = (i_n / I)^2 (t_on T + t_on^2 f_corner / f)
    """
    t_on = p.reset_s
    white = t_on * p.period_s
    flicker = t_on ** 2 * p.pump_flicker_corner_hz / frequency_hz
    return (amps_per_rthz / current_a) ** 2 * (white + flicker)


# ------------------------------------------------------------------------------
# Output spectra
# ------------------------------------------------------------------------------

def output_psd(p, frequency_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Time-jitter density (s^2/Hz) at the outputs from each source, closed loop.

    The output path's jitter is given as an rms and is spread evenly over the band.
    """
    f = np.asarray(frequency_hz, dtype=float)
    oscillator_side = np.abs(loop.oscillator_transfer(p, f)) ** 2
    detector_side = np.abs(loop.detector_transfer(p, f)) ** 2
    proportional, integral = (np.abs(transfer) ** 2 for transfer in loop.pump_transfers(p, f))

    # vp sees R's and vref's noise through R and Cp, and the varactor sees vp through its doublet
    pole = 1 / np.abs(1 + 2j * math.pi * f * p.tau_s) ** 2
    kp, _ = loop.tuning_gains(p, f)

    return {
        "oscillator": time_psd(oscillator_dbc(p, f), p.oscillator_hz) * oscillator_side,
        "pumps": (pump_psd(p, f, p.ip_noise_a_per_rthz, p.ip_a) * proportional
                  + pump_psd(p, f, p.ii_noise_a_per_rthz, p.ii_a) * integral),
        "filter": tuning_psd(p, f, kp, p.vp_noise_v_per_rthz) * pole * oscillator_side,
        "bias": tuning_psd(p, f, bias_gain(p, f), p.vgate_noise_v_per_rthz) * oscillator_side,
        "detector": 2 * p.detector_jitter_s ** 2 * p.period_s * detector_side,
        "output": np.full(f.shape, p.output_jitter_s ** 2 / (high_hz - low_hz)),
    }


def output_phase_noise(p, frequency_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Phase noise (dBc/Hz) at the 2.0 GHz outputs from each source, and their sum."""
    p.require(NOISE, "the phase noise")
    carrier = p.oscillator_hz / 2
    spectra = output_psd(p, frequency_hz, low_hz, high_hz)
    spectra["total"] = sum(spectra.values())
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(psd * (2 * math.pi * carrier) ** 2 / 2) for name, psd in spectra.items()}


# ------------------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------------------

def jitter(p, low_hz=LOW_HZ, high_hz=HIGH_HZ, points=POINTS):
    """Integrated random jitter (ps rms) at the outputs over [low_hz, high_hz],
    the total and each source's share, as an estimate from the given
    sensitivities and device noise."""
    p.require(NOISE, "the jitter")
    if not 0 < low_hz < high_hz:
        raise ModelError("the band must be positive and rising")
    f = np.geomspace(low_hz, high_hz, points)
    shares = {}
    for name, psd in output_psd(p, f, low_hz, high_hz).items():
        if not np.all(np.isfinite(psd)):
            raise ModelError(f"the {name} spectrum holds a value that is not a number")
        shares[name] = math.sqrt(integrate.trapezoid(psd, f)) * 1e12
    shares["total"] = math.sqrt(sum(value ** 2 for value in shares.values()))
    return shares
