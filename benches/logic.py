#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : cocotb bench of pll_ctrl in Icarus
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from pllbench import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb"
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv"]
TABLES = ("typical", "slow", "fast", "outside", "linear")

# Simulations side by side, one thread of Icarus each
WORKERS = 4


class BenchError(RuntimeError):
    """A build, a simulation or a result file that failed."""


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--tables", type=Path, default=os.environ.get("LOGIC_TABLES", ROOT / "tests" / "cases"),
                        help="folder of the tuning tables")
    parser.add_argument("--rtl", type=Path, default=None, help="folder holding pll_ctrl.sv in place of rtl/")
    given = parser.parse_args()
    if given.out is None:
        parser.error("give --out or run through signoff")
    return given


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def case_names():
    text = (BENCH / "pll_ctrl_bench.py").read_text()
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.M)
    if not names:
        raise BenchError("the bench defines no case")
    return names


def runner(folder, sources, always):
    """An Icarus runner with the RTL built, or found built, in folder."""
    from cocotb_tools.runner import get_runner

    built = get_runner("icarus")
    try:
        built.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                    timescale=("1ns", "1ps"), always=always, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"build failed, see {folder / 'build.log'} ({error})") from None
    return built


def run_group(built, folder, tables, index, names):
    """Some of the cases, in one simulation of their own."""
    group = folder / f"group{index}"
    group.mkdir(exist_ok=True)
    records = group / "records.jsonl"
    records.unlink(missing_ok=True)
    pattern = rf"\.({'|'.join(names)})$"
    try:
        xml = built.test(test_module="pll_ctrl_bench", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                         test_dir=group, results_xml=str(group / "results.xml"), log_file=group / "sim.log",
                         test_filter=pattern, seed=1, timescale=("1ns", "1ps"),
                         extra_env={"LOGIC_TABLES": str(tables.resolve()), "LOGIC_RESULTS": str(records)})
    except (Exception, SystemExit) as error:
        raise BenchError(f"simulation failed, see {group / 'sim.log'} ({error})") from None
    return names, Path(xml), records


def simulate(folder, tables, sources):
    for name in TABLES:
        if not (tables / f"tuning_{name}.csv").is_file():
            raise BenchError(f"{tables / f'tuning_{name}.csv'} does not exist")

    sys.path[:0] = [str(BENCH), str(ROOT)]
    names = case_names()
    if names[0] != "reset_unknowns":
        raise BenchError("the reset test must be the first case, so that it starts from power-up")

    # The reset test opens the first group, so it meets the power-up state.
    groups = [names[index::WORKERS] for index in range(WORKERS)]
    runner(folder, sources, always=True)
    runners = [runner(folder, sources, always=False) for _ in groups]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_group, built, folder, tables, index, group)
                for index, (built, group) in enumerate(zip(runners, groups))]
        return [job.result() for job in jobs]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def tally(groups):
    """Checks and failures of every case, and the reset test's unknown outputs."""
    rows = []
    unknowns = None
    for names, xml, records in groups:
        if not xml.is_file():
            raise BenchError(f"{xml} was not written")
        outcomes = {}
        for case in ElementTree.parse(xml).getroot().iter("testcase"):
            if case.find("skipped") is not None:
                raise BenchError(f"case {case.get('name')} was skipped")
            outcomes[case.get("name")] = case.find("failure") is not None or case.find("error") is not None
        if sorted(outcomes) != sorted(names):
            raise BenchError(f"{xml} holds {sorted(outcomes)}, not {sorted(names)}")

        entries = {}
        for line in records.read_text().splitlines() if records.is_file() else []:
            entry = json.loads(line)
            if entry["case"] not in outcomes or entry["case"] in entries:
                raise BenchError(f"{records} holds a stray or repeated record of {entry['case']}")
            entries[entry["case"]] = entry

        for name in names:
            entry = entries.get(name)
            crashed = outcomes[name]
            failures = (entry["failures"] if entry else 1) + crashed
            rows.append((name, entry["checks"] if entry else 0, failures, "crashed" if crashed else "ran"))
            for text in entry["failed"] if entry else ["no record"]:
                print(f"fail {name}: {text}")
            if name == "reset_unknowns":
                if entry is None:
                    raise BenchError("the reset test left no record")
                unknowns = entry["reset_unknowns"]

    if unknowns is None:
        raise BenchError("the bench has no reset test")
    return rows, unknowns


def main():
    given = arguments()
    folder = Path(given.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [given.rtl / "pll_ctrl.sv"] if given.rtl else SOURCES
    try:
        rows, unknowns = tally(simulate(folder, Path(given.tables), sources))
    except (BenchError, ValueError, KeyError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)

    width = max(len(name) for name, *_ in rows)
    for name, checks, failures, outcome in rows:
        print(f"case {name:<{width}}  checks {checks:3d}  failures {failures:3d}  {outcome}")
    print(f"failures = {sum(failures for _, _, failures, _ in rows)}")
    print(f"cases = {len(rows)}")
    print(f"reset_unknowns = {unknowns}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
