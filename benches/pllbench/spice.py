# ------------------------------------------------------------------------------
# spice.py : ngspice runs of the command benches
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# One ngspice process a worker, one thread each.
WORKERS = 3

_FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"could not find a valid modelname|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left out what was asked of it."""


class Corner:
    """The corner that signoff hands to a command bench, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")


def deck(corner, title, body, extra_includes=()):
    """A whole deck: header, cells, any further files, then the body."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    return "\n".join(lines + [body, ".end", ""])


def run(text, folder, name):
    """Run one deck in batch mode in folder; returns the log. Raises on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = _FATAL.search(_recovered(log))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


# The kit varactor's log(cosh()) overflows on a wild Newton step while the
# operating point is searched. ngspice rejects that step and goes on, so the
# message is let pass where the operating point was reached. In a transient
# the same overflow ends in "Timestep too small", which still fails the run.
_OVERFLOW = re.compile(r"(?m)^Error: \S+ out of range for cosh\n(\s+in line \S+\n)?")


def _recovered(log):
    if "Initial Transient Solution" not in log:
        return log
    return _OVERFLOW.sub("", log)


def run_many(jobs, folder, workers=WORKERS):
    """Run (name, text) decks on a fixed pool; returns logs in the order given."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, text, folder, name) for name, text in jobs]
        return [future.result() for future in futures]


def measures(log, names):
    """Values of .meas results in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"the measure {name} is missing or failed")
        found[name] = float(match.group(1))
    return found


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} holds no samples")
    found = {}
    for column in columns:
        keys = [index for index, name in enumerate(names) if name.lower() == column.lower()]
        if not keys:
            raise SimulationError(f"{path} has no column {column}")
        found[column] = data[:, keys[0]]
    return found
