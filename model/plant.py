# ------------------------------------------------------------------------------
# plant.py : oscillator, filter and divider seen by the logic
# ------------------------------------------------------------------------------

import csv
import math
from pathlib import Path

CODES = 64
VINT_LOW = 0.50
VINT_HIGH = 1.20
VMID = 0.85
TARGET_HZ = 4.0e9
DIVIDE = 32

# A first-order approach stands in for the settling of the closed loop. The
# loop's own dynamics are the phase-domain model's business, not this plant's.
SETTLING_S = 0.5e-6


class PlantError(ValueError):
    """A tuning table that is missing, garbled or incomplete."""


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

class TuningTable:
    """Frequency of every code at the two ends of the vint window."""

    def __init__(self, low_hz, high_hz, run=""):
        if len(low_hz) != CODES or len(high_hz) != CODES:
            raise PlantError(f"a tuning table holds {CODES} codes, not {len(low_hz)}")
        for code, (low, high) in enumerate(zip(low_hz, high_hz)):
            if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
                raise PlantError(f"code {code}: {low} Hz at vint {VINT_LOW} V and {high} Hz at {VINT_HIGH} V")
        self.low_hz = list(low_hz)
        self.high_hz = list(high_hz)
        self.run = run

    def frequency(self, code, vint):
        slope = (self.high_hz[code] - self.low_hz[code]) / (VINT_HIGH - VINT_LOW)
        return self.low_hz[code] + slope * (vint - VINT_LOW)

    def vint_for(self, code, hz):
        """vint that gives hz at code, unclamped."""
        slope = (self.high_hz[code] - self.low_hz[code]) / (VINT_HIGH - VINT_LOW)
        return VINT_LOW + (hz - self.low_hz[code]) / slope

    def shifted(self, offset_hz):
        return TuningTable([f + offset_hz for f in self.low_hz], [f + offset_hz for f in self.high_hz],
                           f"{self.run}, shifted {offset_hz / 1e6:+.1f} MHz")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"# {self.run}", "code,low_ghz,high_ghz"]
        lines += [f"{code},{low / 1e9:.6f},{high / 1e9:.6f}"
                  for code, (low, high) in enumerate(zip(self.low_hz, self.high_hz))]
        path.write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise PlantError(f"{path}: the first line must name the run")
    rows = list(csv.DictReader(lines[1:]))
    low = [None] * CODES
    high = [None] * CODES
    try:
        for row in rows:
            code = int(row["code"])
            low[code] = float(row["low_ghz"]) * 1e9
            high[code] = float(row["high_ghz"]) * 1e9
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise PlantError(f"{path}: unreadable row ({error})") from None
    if None in low or len(rows) != CODES:
        raise PlantError(f"{path}: {len(rows)} rows, every one of {CODES} codes is needed once")
    return TuningTable(low, high, lines[0][2:])


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Oscillator frequency and vint, driven by the logic's outputs."""

    def __init__(self, table):
        self.table = table
        self.vint = VMID
        self.vco_en = False
        self.arm = False
        self.hold = True
        self.preset = False
        self.band = 0

    def drive(self, vco_en, arm, hold, preset, band):
        self.vco_en = bool(vco_en)
        self.arm = bool(arm)
        self.hold = bool(hold)
        self.preset = bool(preset)
        self.band = int(band)
        if self.preset:
            self.vint = VMID

    def loop_closed(self):
        return self.vco_en and self.arm and not self.hold and not self.preset

    def target_vint(self):
        wanted = self.table.vint_for(self.band, TARGET_HZ)
        return min(max(wanted, VINT_LOW), VINT_HIGH)

    def advance(self, seconds):
        if self.preset:
            self.vint = VMID
        elif self.loop_closed():
            approach = 1.0 - math.exp(-seconds / SETTLING_S)
            self.vint += (self.target_vint() - self.vint) * approach
        self.vint = min(max(self.vint, VINT_LOW), VINT_HIGH)

    def frequency(self):
        if not self.vco_en:
            return 0.0
        return self.table.frequency(self.band, self.vint)

    def fb_period(self):
        """Period of fb in seconds, or None while fb is held low."""
        if not (self.vco_en and self.arm):
            return None
        return DIVIDE / self.frequency()


# ------------------------------------------------------------------------------
# Reference search
# ------------------------------------------------------------------------------

COUNT_HZ = TARGET_HZ / 1024


def clean_search(table, vint=VMID):
    """Codes a search free of count noise can pick, or [] if none brackets the target.

    Codes within two counts of the best distance from the target are all
    returned, because the window's one-count quantisation decides between them.
    """
    counts = [table.frequency(code, vint) / COUNT_HZ for code in range(CODES)]
    if counts[CODES - 1] > 1024 + 1 or counts[0] < 1024 - 1:
        return []
    distance = [abs(count - 1024) for count in counts]
    best = min(distance)
    return [code for code in range(CODES) if distance[code] <= best + 2]
