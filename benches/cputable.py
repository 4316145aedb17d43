#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputable.py : CPU seconds of a sign-off run by bench and corner
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import crossings

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")


class CpuTableError(RuntimeError):
    """A run folder whose CPU time cannot be tabled."""


def collect(folder):
    """{(bench, corner): (seconds, runs, missing)} from every command log under folder/spec.

    A log that printed no cpu_s counts as missing, never as zero.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CpuTableError(f"{spec} does not exist")
    found = {}
    for log in sorted(spec.glob("*/*/command.log")):
        bench, place = log.parent.parent.name, log.parent.name
        match = SAMPLE.match(place)
        corner = match.group("corner") if match else place
        seconds, runs, missing = found.get((bench, corner), (0.0, 0, 0))
        value = crossings.figures(log.read_text(errors="replace")).get("cpu_s")
        if value is None:
            missing += 1
        else:
            seconds += value
        found[(bench, corner)] = (seconds, runs + 1, missing)
    if not found:
        raise CpuTableError(f"{spec} holds no command log")
    return found


def cell(entry):
    if entry is None:
        return ""
    seconds, runs, missing = entry
    text = f"{seconds:.0f}"
    if runs > 1:
        text += f" ({runs} runs)"
    if missing:
        text += f", {missing} without a figure"
    return text


def table(folder, run="a signoff run"):
    found = collect(folder)
    benches = sorted({bench for bench, _ in found})
    corners = sorted({corner for _, corner in found}, key=lambda name: (name != "tt", name))
    lines = [f"CPU seconds of each bench by corner, from the `cpu_s` figure of every command log of {run}.", "",
             "| Bench | " + " | ".join(corners) + " | All |",
             "|---|" + "---|" * (len(corners) + 1)]
    for bench in benches:
        entries = [found.get((bench, corner)) for corner in corners]
        total = sum(entry[0] for entry in entries if entry)
        lines.append(f"| {bench} | " + " | ".join(cell(entry) for entry in entries) + f" | {total:.0f} |")
    totals = [sum(found[key][0] for key in found if key[1] == corner) for corner in corners]
    lines.append("| All | " + " | ".join(f"{value:.0f}" for value in totals) + f" | {sum(totals):.0f} |")
    missing = sorted(f"{bench} at {corner}" for (bench, corner), entry in found.items() if entry[2])
    if missing:
        lines += ["", "Logs without a cpu_s figure, counted as no time: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main():
    crossings.write_table(table, CpuTableError, "cputable")


if __name__ == "__main__":
    main()
