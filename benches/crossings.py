#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py : table of the block benches at the crossings
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossings.toml"
CORNERS = ("tt", "ss_cold", "ss_cold_rc_high", "ff_hot_low", "ss_rc_low", "ff_rc_high")

# bench, its log in the run folder, and the figures shown
FIGURES = {
    "osc":          ("command.log", ["f_low_ghz", "f_high_ghz", "overlap_pct", "stress_margin_v", "kp_mhz_per_v",
                                     "ki_mhz_per_v", "startup_ns"]),
    "vco_tran":     ("run.log", ["f_ghz", "t_start_ns", "stress_margin_v"]),
    "cp_match":     ("run.log", ["p_up_ua_090", "p_dn_ua_090", "p_mismatch_pct_090", "i_mismatch_pct_090"]),
    "pfd_reset":    ("run.log", ["up_width_ps_0", "dn_width_ps_0", "charge_offset_ps_0"]),
    "lpf_hold":     ("run.log", ["filter_r_kohm", "preset_settle_ns", "droop_mv_050", "droop_mv_085",
                                 "droop_mv_120"]),
    "bias_start":   ("run.log", ["ib_cp_ua", "vref", "vgate", "t_start_us"]),
    "clk_rail_ac":  ("run.log", ["vdd_clk_6ma", "rejection_20meg_db_6ma"]),
    "tspc_release": ("run.log", ["offset_min_ns", "offset_max_ns"]),
    "divider_tran": ("run.log", ["quad_error_deg", "div_stress_margin_v", "release_offset_ns"]),
    "divider_count": ("run.log", ["cycles_per_fb", "vdd_clk_v"]),
    "bandwidth":    ("command.log", ["bandwidth_mhz", "bandwidth_vint_v", "phase_margin_deg", "phase_margin_vint_v",
                                     "kp_mhz_per_v", "kp_settled_mhz_per_v", "kp_share_4mhz", "ip_ua", "r_kohm",
                                     "ip_r_v"]),
    "relock":       ("command.log", ["error_ps", "droop_mv", "first_error_early_bound_ps",
                                     "first_error_late_bound_ps", "vp_swing_v", "model_vp_swing_v"]),
}

# benches whose signoff sim log holds row verdicts worth showing
VERDICT_BENCHES = ("osc", "relock")

# Kp of the loop gain spread, the twin pair's settled gain times its share at
# 4 MHz (the gain at crossover) where every crossing printed both
KP_LOCAL = "kp_settled_mhz_per_v"
KP_SHARE = "kp_share_4mhz"
KP_CROSSOVER = f"{KP_LOCAL} * {KP_SHARE}"
KP_SETTLED = "kp_mhz_per_v"
IP_R = "ip_r_v"

# ngspice prints a vector of an earlier plot with that plot's name in front
# (const.division_clk, tran28.offset_min_ns), so the name is read after it.
LINE = re.compile(r"^\s*(?:(?:const|tran|ac|dc|op|noise|tf|sp)\d*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\S+), (.*)$")


class CrossingsError(RuntimeError):
    """A run folder or log that the table cannot be made from."""


def figures(text):
    """{name: value} of the 'name = number' lines of a log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def wanted_figures(text, names):
    """{name: value} of the wanted names in a log; a later line wins.

    A wanted name whose value is not a finite number is kept as nan, so that
    the table shows it and the spread refuses it.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        found[match.group(1)] = value if math.isfinite(value) else math.nan
    return found


def bench_suffix(bench, config=CONFIG):
    """The folder suffix that the `at` of the rows on bench's figures adds, such as '_temp_125'.

    signoff sim runs such a bench at each corner with the row's settings, in a
    folder named after both. Rows on one bench with different settings, or a
    setting with several values, are refused.
    """
    suffixes = set()
    for spec in config_entries(config, "spec"):
        if not str(spec.get("figure", "")).startswith(f"{bench}."):
            continue
        at = spec.get("at", {})
        for key, value in at.items():
            if isinstance(value, list):
                raise CrossingsError(f"the row {spec['name']} sets several values of {key}")
        suffixes.add("".join(f"_{key}_{value}" for key, value in sorted(at.items())))
    if len(suffixes) > 1:
        raise CrossingsError(f"the rows on {bench} run it at different settings")
    return suffixes.pop() if suffixes else ""


def read_run(folder, bench, corner, suffix=""):
    """The wanted figures of one bench at one corner, or None when its log is missing."""
    log_name, names = FIGURES[bench]
    path = Path(folder) / bench / "spec" / bench / f"{corner}{suffix}" / log_name
    if not path.is_file():
        return None
    return wanted_figures(path.read_text(errors="replace"), names)


def row_verdicts(text):
    """signoff's own 'row NAME, ...' lines of a sim log, as {name: [line, ...]}."""
    found = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def kp_of(run, kp_name):
    """Kp of one run under kp_name, or None where the run did not print it."""
    names = (KP_LOCAL, KP_SHARE) if kp_name == KP_CROSSOVER else (kp_name,)
    if not all(name in run for name in names):
        return None
    return math.prod(run[name] for name in names)


def gain_spread(runs):
    """Spread of Ip * R * Kp over the crossings of the bandwidth runs.

    runs is {crossing: figures, or None where the run is missing}. Ip * R is
    the bench's ip_r_v, measured with the bias cell, and Kp the gain at
    crossover (the twin pair's settled gain times its share at 4 MHz) where
    every run printed both, else the fit's settled gain. A crossing without
    Ip * R or that Kp is left out and named; a value that is not a positive
    number fails, and so do fewer than two crossings.

    Returns (spread, highest crossing, lowest crossing, Kp's name, [left out]).
    """
    present = {corner: run for corner, run in runs.items() if run and IP_R in run}
    at_crossover = present and all(kp_of(run, KP_CROSSOVER) is not None for run in present.values())
    kp_name = KP_CROSSOVER if at_crossover else KP_SETTLED
    products, missing = {}, []
    for corner, run in runs.items():
        kp = kp_of(run, kp_name) if corner in present else None
        if kp is None:
            missing.append(corner)
            continue
        for name, value in ((IP_R, run[IP_R]), (kp_name, kp)):
            if not (math.isfinite(value) and value > 0):
                raise CrossingsError(f"{name} at {corner} is not a positive number")
        products[corner] = run[IP_R] * kp
    if len(products) < 2:
        raise CrossingsError("two or more crossings with Ip * R and Kp are needed for a spread")
    high = max(products, key=products.get)
    low = min(products, key=products.get)
    return products[high] / products[low], high, low, kp_name, missing


def spread_lines(runs):
    """The spread of the loop gain, as document lines."""
    try:
        spread, high, low, kp_name, missing = gain_spread(runs)
    except CrossingsError as error:
        return [f"The spread of Ip * R * Kp could not be given: {error}."]
    gain = "gain at crossover" if kp_name == KP_CROSSOVER else "fitted settled gain"
    lines = [f"Ip * R * Kp spreads by {spread:.3f} over the crossings ({high} highest, {low} lowest), "
             f"with Ip * R (`{IP_R}`) from the bandwidth bench's pump on the bias cell and Kp its {gain} "
             f"(`{kp_name}`)."]
    if missing:
        lines.append(f"The bandwidth bench gave no value at {', '.join(missing)}, so the spread covers "
                     f"{len(runs) - len(missing)} of the {len(runs)} crossings.")
    return lines


# the model bench's rows that the bandwidth bench's figures stand for
WINDOW_ROWS = {"bandwidth_mhz": "loop_bandwidth", "phase_margin_deg": "phase_margin"}


def row_limits(config, rows=WINDOW_ROWS):
    """{figure: (min or None, max or None)} of the named [[spec]] rows of a configuration."""
    specs = {entry["name"]: entry for entry in config_entries(config, "spec")}
    limits = {}
    for figure, row in rows.items():
        if row not in specs:
            raise CrossingsError(f"the configuration has no row {row}")
        limits[figure] = (specs[row].get("min"), specs[row].get("max"))
        if limits[figure] == (None, None):
            raise CrossingsError(f"the row {row} has no limit")
    return limits


def window_lines(runs, limits):
    """Whether each crossing's bandwidth and margin meet the model bench's rows, as document lines."""
    lines = []
    for figure, (low, high) in limits.items():
        missed, absent = [], []
        for corner, run in runs.items():
            value = run.get(figure) if run else None
            if value is None or math.isnan(value):
                absent.append(corner)
            elif (low is not None and value < low) or (high is not None and value > high):
                missed.append(f"{corner} ({value:.4g})")
        if high is None:
            bounds = f"at least {low:g}"
        elif low is None:
            bounds = f"at most {high:g}"
        else:
            bounds = f"{low:g} to {high:g}"
        if missed or absent:
            text = f"`{figure}` misses {bounds} at {', '.join(missed)}." if missed else f"`{figure}`:"
            if absent:
                text += f" It has no value at {', '.join(absent)}, so it is not met there."
            lines.append(text)
        else:
            values = [run[figure] for run in runs.values()]
            lines.append(f"`{figure}` meets {bounds} at every crossing ({min(values):.4g} to "
                         f"{max(values):.4g}).")
    return lines


def config_entries(config, kind):
    """The [[kind]] entries of a configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += config_entries(ROOT / name, kind)
    return found + data.get(kind, [])


def corner_settings(config=CONFIG):
    """{name: [[corner]] entry} of a configuration and the files it includes."""
    return {corner["name"]: corner for corner in config_entries(config, "corner")}


def corner_line(name, settings):
    """A row of the crossings' table, from the corner's own settings."""
    if name not in settings:
        raise CrossingsError(f"the corner {name} is not in the configuration")
    corner = settings[name]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    passives = res if res == cap else f"res {res}, cap {cap}"
    return f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passives} |"


def cell(found, name):
    if found is None or name not in found:
        return "no value"
    if math.isnan(found[name]):
        return "garbled"
    return f"{found[name]:.4g}"


def table(folder, run="make crossings", corners=CORNERS, config=CONFIG):
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingsError(f"{folder} is not a folder")
    suffixes = {bench: bench_suffix(bench, config) for bench in FIGURES}
    lines = [
        "# Block benches at the crossings",
        "",
        f"Generated by `benches/crossings.py` from the runs of {run} (`benches/crossings.toml`).",
        "Edit the generator, not this file.",
        "",
        "The block benches and the osc bench simulate the schematic. Bandwidth and phase margin come from the "
        "phase-domain model fed by the schematic block runs at each crossing, each with the lock point where it "
        "is worst, and the relock error from the model fed by the transistor wake runs.",
    ]
    for bench, suffix in suffixes.items():
        if suffix:
            lines.append(f"The {bench} bench runs every crossing with the settings of its row, in run folders "
                         f"ending in `{suffix}`.")
    lines += [
        "",
        "| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    settings = corner_settings(config)
    lines += [corner_line(name, settings) for name in corners]
    lines += [
        "",
        "A cell reads 'no value' where the run failed or did not print the figure, and 'garbled' where the "
        "figure printed was not a number; its log is in the run folder.",
        "",
    ]
    runs = {bench: {corner: read_run(folder, bench, corner, suffixes[bench]) for corner in corners}
            for bench in FIGURES}
    lines += ["| Bench | Figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench, (_, names) in FIGURES.items():
        for name in names:
            lines.append(f"| {bench} | {name} | "
                         + " | ".join(cell(runs[bench][corner], name) for corner in corners) + " |")

    lines.append("")
    lines += window_lines(runs["bandwidth"], row_limits(config))
    lines.append("")
    lines += spread_lines(runs["bandwidth"])
    lines += exit_lines(folder)

    for bench in VERDICT_BENCHES:
        sim_log = folder / f"{bench}.log"
        if not sim_log.is_file():
            lines += ["", f"The {bench} run's log is missing, so its rows are not shown."]
            continue
        verdicts = row_verdicts(sim_log.read_text(errors="replace"))
        if verdicts:
            lines += ["", f"The rows as signoff judged them in the {bench} runs:", ""]
            lines += [f"- {name}: {text}" for name, texts in verdicts.items() for text in texts]
    return "\n".join(lines) + "\n"


def exit_lines(folder):
    """The exit codes that a make target recorded beside its runs, as document lines."""
    exits = Path(folder) / "exits"
    if not exits.is_file():
        return ["", "The exit codes of the runs were not recorded."]
    return (["", "Exit codes of the signoff sim runs:", ""]
            + [f"- {line.strip()}" for line in exits.read_text().splitlines() if line.strip()])


def write_table(make_table, failure, name):
    """Command line of a table generator: a run folder in, a document out."""
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", default=f"make {name}", help="the run that made the logs, named in the table")
    arguments = parser.parse_args()
    try:
        text = make_table(arguments.folder, arguments.run)
    except failure as error:
        sys.exit(f"{name}: {error}")
    arguments.out.write_text(text)


def main():
    write_table(table, CrossingsError, "crossings")


if __name__ == "__main__":
    main()
