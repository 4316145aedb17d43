# ------------------------------------------------------------------------------
# drift.py : oscillator frequency drift after its enable
# ------------------------------------------------------------------------------

import bisect
import math

import numpy as np

from .parameters import ModelError


class Drift:
    """The oscillator's frequency less its settled frequency, after vco_en rises.

    times_s count from vco_en, which rises enable_s after the wake request.
    The offset is linear between samples and holds its last value after the
    last one, so its phase integrates exactly, segment by segment.
    """

    def __init__(self, times_s, offset_hz, enable_s=0.0):
        times = np.asarray(times_s, dtype=float)
        offsets = np.asarray(offset_hz, dtype=float)
        if times.ndim != 1 or times.shape != offsets.shape or times.size < 1:
            raise ModelError("a drift needs one or more times and as many offsets")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
            raise ModelError("a drift time or offset is not a number")
        if times[0] < 0 or np.any(np.diff(times) <= 0):
            raise ModelError("drift times must start at or after the enable and rise strictly")
        if not (math.isfinite(enable_s) and enable_s >= 0):
            raise ModelError(f"the enable time {enable_s!r} is not a time after the wake request")
        self.times = [float(value) for value in times]
        self.offsets = [float(value) for value in offsets]
        self.enable_s = float(enable_s)

        # cycles from the first sample to each sample
        self.cumulative = [0.0]
        for index in range(1, len(self.times)):
            span = self.times[index] - self.times[index - 1]
            self.cumulative.append(self.cumulative[-1] + span * (self.offsets[index] + self.offsets[index - 1]) / 2)

    def offset(self, time_s):
        """Offset (Hz) at a time after the wake request."""
        at = self._after_enable(time_s)
        index = bisect.bisect_right(self.times, at) - 1
        if index >= len(self.times) - 1:
            return self.offsets[-1]
        slope = (self.offsets[index + 1] - self.offsets[index]) / (self.times[index + 1] - self.times[index])
        return self.offsets[index] + slope * (at - self.times[index])

    def cycles(self, start_s, stop_s):
        """Oscillator cycles that the drift adds from start_s to stop_s after the wake request."""
        return self._from_first(stop_s) - self._from_first(start_s)

    def _after_enable(self, time_s):
        at = time_s - self.enable_s
        if at < self.times[0]:
            raise ModelError(f"the drift is asked for {time_s * 1e9:.3f} ns after the wake request, "
                             f"before its first sample")
        return at

    def _from_first(self, time_s):
        at = self._after_enable(time_s)
        index = min(bisect.bisect_right(self.times, at) - 1, len(self.times) - 1)
        span = at - self.times[index]
        return self.cumulative[index] + span * (self.offsets[index] + self.offset(time_s)) / 2
