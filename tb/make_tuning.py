#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_tuning.py : tuning tables for the logic bench
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import plant  # noqa: E402

FIGURE = re.compile(r"^\s*code_(\d+)_(low|high)_ghz\s*=\s*(\S+)\s*$", re.M)

# Linear spread of the search cases, which need known codes around 4.0 GHz
STEP_HZ = 14e6
CENTRE_CODE = 31
HALF_SWING_HZ = 30e6


def from_log(text, run):
    """Table from the code_N_low_ghz and code_N_high_ghz lines of an osc run."""
    found = {"low": {}, "high": {}}
    for code, end, value in FIGURE.findall(text):
        code = int(code)
        if code >= plant.CODES or code in found[end]:
            raise plant.PlantError(f"code_{code}_{end}_ghz is out of range or printed twice")
        try:
            found[end][code] = float(value) * 1e9
        except ValueError:
            raise plant.PlantError(f"code_{code}_{end}_ghz = {value} is not a number") from None
    missing = [f"code_{code}_{end}_ghz" for end in found for code in range(plant.CODES) if code not in found[end]]
    if missing:
        raise plant.PlantError(f"the log lacks {len(missing)} figures, the first {missing[0]}")
    return plant.TuningTable([found["low"][code] for code in range(plant.CODES)],
                             [found["high"][code] for code in range(plant.CODES)], run)


def linear(offset_hz):
    """Linear table, 14 MHz a code with code 31 at 4.0 GHz plus the offset."""
    middle = [plant.TARGET_HZ + offset_hz - STEP_HZ * (code - CENTRE_CODE) for code in range(plant.CODES)]
    run = f"linear table for the search cases, {STEP_HZ / 1e6:.0f} MHz a code, code {CENTRE_CODE} at " \
          f"{(plant.TARGET_HZ + offset_hz) / 1e9:.3f} GHz, not from an osc run"
    return plant.TuningTable([f - HALF_SWING_HZ for f in middle], [f + HALF_SWING_HZ for f in middle], run)


def main():
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--log", type=Path, help="log of an osc bench run")
    source.add_argument("--table", type=Path, help="existing table to shift")
    source.add_argument("--linear", action="store_true", help="linear table for the search cases")
    parser.add_argument("--corner", help="corner of the osc run")
    parser.add_argument("--view", default="schematic", help="schematic or extracted")
    parser.add_argument("--offset-mhz", type=float, default=0.0)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    offset = arguments.offset_mhz * 1e6
    if arguments.log:
        if not arguments.corner:
            parser.error("--log needs --corner")
        if not arguments.log.is_file():
            raise SystemExit(f"{arguments.log} does not exist")
        run = f"osc bench, corner {arguments.corner}, {arguments.view}, log {arguments.log}"
        table = from_log(arguments.log.read_text(), run)
        if offset:
            table = table.shifted(offset)
    elif arguments.table:
        table = plant.read_table(arguments.table).shifted(offset)
    else:
        table = linear(offset)

    table.write(arguments.out)
    print(f"{arguments.out}: {table.run}")


if __name__ == "__main__":
    main()
