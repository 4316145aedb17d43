#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py : calibrated at one temperature end, run at the other
# ------------------------------------------------------------------------------

# Reads the drift_osc runs of `make drift` and writes doc/drift.md. The band
# search ends on the code nearest 4.0 GHz at vmid; the count of 1024 logic
# cycles resolves about 3.9 MHz, so every code within that of the nearest
# could be the one kept, and the worst of them is taken. At the other end the
# loop must find 4.0 GHz on that code's tuning line (vp at vref) inside the
# vint window.

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import crossings  # noqa: E402
from pllbench import wake  # noqa: E402

TARGET = 4.0e9
VMID = 0.85
WINDOW = (0.50, 1.20)
RESOLUTION = TARGET / 1024
# vp settles off vref by the pumps' mismatch and the leakage, so a line that
# reaches 4.0 GHz with less than one count to spare is not counted as inside.
MARGIN = RESOLUTION
PAIRS = {"tt": ("tt_cold", "tt_hot"), "ss": ("ss_cold", "ss"), "ff": ("ff", "ff_hot")}
LINE = re.compile(r"^code_(\d+)_f(\d{3})_ghz\s*=\s*(\S+)\s*$")


class DriftError(RuntimeError):
    """A run that the drift table cannot be made from."""


def lines_of(text):
    """{code: {vint: Hz}} from the 'code_K_fVVV_ghz = F' lines of a drift_osc log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3)) * 1e9
        except ValueError:
            raise DriftError(f"an unreadable frequency: {line.strip()}") from None
        if not math.isfinite(value) or value <= 0:
            raise DriftError(f"a frequency that is not a positive number: {line.strip()}")
        found.setdefault(int(match.group(1)), {})[int(match.group(2)) / 100] = value
    if not found:
        raise DriftError("the log holds no tuning lines")
    for code, points in found.items():
        if sorted(points) != [WINDOW[0], VMID, WINDOW[1]]:
            raise DriftError(f"code {code} lacks a point of {WINDOW[0]}, {VMID} and {WINDOW[1]} V")
    return found


def calibrated(lines, target=TARGET, resolution=RESOLUTION):
    """Codes the search could keep: within the count's resolution of the nearest at vmid."""
    distance = {code: abs(points[VMID] - target) for code, points in lines.items()}
    best = min(distance.values())
    codes = sorted(code for code, value in distance.items() if value <= best + resolution)
    edge = min(lines), max(lines)
    if any(code in edge and code not in (0, 63) for code in codes):
        raise DriftError("the kept code lies at the edge of the codes run, so a nearer one may be missing")
    return codes


def vint_for(points, target=TARGET):
    """vint on the parabola through the three points where it meets target, or None outside the window."""
    vints = sorted(points)
    values = [points[vint] for vint in vints]
    if np.any(np.diff(values) <= 0):
        raise DriftError("the frequency does not rise with vint")
    if not values[0] <= target <= values[-1]:
        return None
    return wake.vint_for([(vint, points[vint]) for vint in vints], target)


def run_at(lines, code, target=TARGET):
    """(vint, margin Hz) of code at the other end; the margin is negative outside the window."""
    if code not in lines:
        raise DriftError(f"code {code} was not run at the other end; the band moved past the codes run")
    points = lines[code]
    margin = min(target - points[WINDOW[0]], points[WINDOW[1]] - target)
    return vint_for(points, target), margin


def inside(margin):
    return margin >= MARGIN


def cases(runs):
    """Each process and direction: (process, calibrated at, run at, code, vint, margin), worst code kept."""
    found = []
    for process, (cold, hot) in PAIRS.items():
        for first, second in ((cold, hot), (hot, cold)):
            if runs.get(first) is None or runs.get(second) is None:
                found.append((process, first, second, None, None, None))
                continue
            worst = min(((code, *run_at(runs[second], code)) for code in calibrated(runs[first])),
                        key=lambda item: item[2])
            found.append((process, first, second, *worst))
    return found


def read(folder, corner):
    path = Path(folder) / "drift_osc" / "spec" / "drift_osc" / corner / "command.log"
    if not path.is_file():
        return None
    return lines_of(path.read_text(errors="replace"))


def table(folder, run="make drift"):
    folder = Path(folder)
    if not folder.is_dir():
        raise DriftError(f"{folder} is not a folder")
    corners = sorted({corner for pair in PAIRS.values() for corner in pair})
    runs = {corner: read(folder, corner) for corner in corners}
    lines = [
        "# Drift after calibration",
        "",
        f"Generated by `benches/drift.py` from the runs of {run} (schematic, `benches/drift.toml`).",
        "Edit the generator, not this file.",
        "",
        "## 1. Method",
        "",
        "Each process corner is calibrated at one temperature end (-40 C at 1.89 V, or 125 C at 1.71 V) and run",
        "at the other. The band search can keep any code within the count's 3.9 MHz of the code nearest 4.0 GHz",
        "at vmid, and the worst of those is taken. The loop must then find 4.0 GHz on that code's line (vp at",
        "vref) inside the vint window of 0.50 V to 1.20 V. The margin is the distance from 4.0 GHz to the nearer",
        "window end at the second temperature end, and it must be at least one count (3.9 MHz). The lines are",
        "read at three vint points from the loaded transistor oscillator, and vint is read from the parabola",
        "through them.",
        "",
        "## 2. Results",
        "",
        "The table below gives the kept code and its lock point for every process corner in both directions.",
        "",
        "| Process | Calibrated at | Run at | Code | vint for 4.0 GHz, V | Margin, MHz | Inside the window |",
        "|---|---|---|---|---|---|---|",
    ]
    for process, first, second, code, vint, margin in cases(runs):
        if code is None:
            lines.append(f"| {process} | {first} | {second} | no value | no value | no value | not run |")
            continue
        shown = "outside" if vint is None else f"{vint:.3f}"
        lines.append(f"| {process} | {first} | {second} | {code} | {shown} | {margin / 1e6:.1f} | "
                     f"{'yes' if inside(margin) else 'no'} |")
    lines += crossings.exit_lines(folder)
    return "\n".join(lines) + "\n"


def main():
    crossings.write_table(table, DriftError, "drift")


if __name__ == "__main__":
    main()
