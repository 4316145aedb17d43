# ------------------------------------------------------------------------------
# spice.py : ngspice runs of the command benches
# ------------------------------------------------------------------------------

import concurrent.futures
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

# One ngspice process a worker, one thread each. PLLBENCH_WORKERS lowers the
# count on a shared machine, and the figures do not depend on it.
WORKERS = int(os.environ.get("PLLBENCH_WORKERS", "3"))

# Every ngspice process passes this gate, so that pools nested in a bench
# never run more than WORKERS at once.
_GATE = threading.BoundedSemaphore(max(WORKERS, 1))


# ------------------------------------------------------------------------------
# Machine slots
# ------------------------------------------------------------------------------

# A sign-off starts its benches side by side, and each bench runs up to
# WORKERS ngspice processes, so the processes outnumbered the cores by three.
# Under that load an oscillator run took 30 % more CPU than with one process a
# core. Where PLLBENCH_SLOTS_DIR is set, every ngspice run of every bench
# first takes one of PLLBENCH_SLOTS slots there, the lowest priority value
# first. A bench's priority (PLLBENCH_PRIORITY, 0 to 9) is set beside its
# command, the longest chains lowest, so the many short runs fill the end.
LOWEST = 9


def _level(text):
    if not text.isdigit() or int(text) > LOWEST:
        raise SimulationError(f"a priority is a whole number from 0 to {LOWEST}, not {text!r}")
    return int(text)


PRIORITY = _level(os.environ.get("PLLBENCH_PRIORITY", str(LOWEST)))
# A waiter at the front of the queue looks every POLL_SECONDS. Further back
# it looks less often, as the square of its place in slots, since the queue
# moves by at most a few runs a second: 150 waiters that looked at least
# every 2 s took 0.4 of a core between them.
POLL_SECONDS = 0.1
POLL_LONGEST = 10.0


def poll_seconds(ahead, count):
    """Seconds between looks for a waiter with ahead tickets before it and count slots."""
    return min(POLL_LONGEST, POLL_SECONDS * (1 + ahead / count) ** 2)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Slots:
    """Lock files shared by the processes of one sign-off, one a core.

    A waiter leaves a ticket named by its priority and the time it asked, and
    takes a free slot once fewer tickets rank before it than slots are free.
    A lock held by a process that dies is freed with it, and its ticket is
    dropped by the next waiter that reads it.
    """

    def __init__(self, folder, count):
        if count < 1:
            raise ValueError(f"a machine pool needs at least one slot, not {count}")
        self.folder = Path(folder)
        self.count = count
        self.waiting = self.folder / "waiting"
        self.waiting.mkdir(parents=True, exist_ok=True)
        self.paths = [self.folder / f"slot{index}" for index in range(count)]
        for path in self.paths:
            path.touch()

    def rank(self, ticket):
        """How many tickets rank before this one, the first `count` of them checked for a live owner.

        A dead owner's ticket among those is removed. Past them the waiter
        could not take a slot whatever their owners do, so the rest are
        counted unchecked: with 150 waiters, one liveness call for every
        ticket on every poll took 0.4 of a core.
        """
        ahead = []
        for other in self.waiting.iterdir():
            parts = other.name.split("-")
            if len(parts) != 4 or not all(part.isdigit() for part in parts):
                raise SimulationError(f"{other} is not a slot ticket")
            if other.name < ticket.name:
                ahead.append((other.name, int(parts[2]), other))
        ahead.sort()
        live = 0
        for index, (_, pid, other) in enumerate(ahead):
            if live == self.count:
                return live + len(ahead) - index
            if _alive(pid):
                live += 1
            else:
                other.unlink(missing_ok=True)
        return live

    def _try(self, path):
        handle = open(path, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        return handle

    def attempt(self, ticket):
        """(a held slot's handle or None, tickets ahead); None while better tickets could take every free slot."""
        ahead = self.rank(ticket)
        taken = []
        if ahead < self.count:
            for path in self.paths:
                handle = self._try(path)
                if handle is not None:
                    taken.append(handle)
                    if len(taken) > ahead:
                        break
        kept = taken.pop() if len(taken) > ahead else None
        for handle in taken:
            handle.close()

        # A better ticket left while the slots were tried may have counted on
        # the slot just taken, so it is given back for the next poll.
        if kept is not None:
            again = self.rank(ticket)
            if again > ahead:
                kept.close()
                return None, again
        return kept, ahead

    @contextlib.contextmanager
    def held(self, level):
        name = f"{level:02d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_native_id()}"
        ticket = self.waiting / name
        ticket.touch()
        try:
            handle, ahead = self.attempt(ticket)
            while handle is None:
                time.sleep(poll_seconds(ahead, self.count))
                handle, ahead = self.attempt(ticket)
        finally:
            ticket.unlink(missing_ok=True)
        try:
            yield
        finally:
            handle.close()


def machine_slots(environ=None):
    """The sign-off's shared slots, or None where no folder is given."""
    environ = os.environ if environ is None else environ
    folder = environ.get("PLLBENCH_SLOTS_DIR")
    if not folder:
        return None
    count = environ.get("PLLBENCH_SLOTS", "")
    if not count.isdigit():
        raise SimulationError(f"PLLBENCH_SLOTS must be a whole number of slots, not {count!r}")
    return Slots(folder, int(count))


_SLOTS = machine_slots()


def slot():
    return _SLOTS.held(PRIORITY) if _SLOTS is not None else contextlib.nullcontext()

# Any of these in a log voids the run. Nothing is let pass, whatever the
# stage of the run at which it was printed.
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                   r"could not find a valid modelname|^Undefined parameter|out of range for|"
                   r"is not a valid .* line, ignored|^Too (few|many) parameters for subcircuit|"
                   r"Transient op failed|iteration limit reached|measure .* failed")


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


# KLU took 30 % off a transistor wake run of pll_top and gave the same
# comparison errors to 1 fs, but with the split integral varactor its first
# timepoints failed at ff and at the window ends, so the pll_top decks are
# back on the sparse solver. It took 14 % off the feedback delay deck and 9 %
# off the pushing deck, but once the varactors' bias moved to a buffer the
# delay deck's first timepoint failed on KLU at ff and at ff, 1.71 V, 125 C
# ("out of range for cosh" in a varactor), and ran on the sparse solver. No
# deck takes KLU now, and .noise needs the sparse solver anyway. A sign-off
# with KLU at a pivot threshold of 0.5 on the pll_top and delay decks, each
# run again on the sparse solver where it failed (CI run of commit 606972e),
# saved about 14 % on the ten-cycle runs, but 18 of its runs failed on KLU,
# some at their end, and their logs voided the rows of the benches.
SOLVERS = {"klu": ".option klu", "sparse": None}


def deck(corner, title, body, extra_includes=(), solver="sparse"):
    """A whole deck: header, cells, any further files, the solver, then the body."""
    if solver not in SOLVERS:
        raise ValueError(f"the solver is klu or sparse, not {solver!r}")
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    if SOLVERS[solver]:
        lines.append(SOLVERS[solver])
    return "\n".join(lines + [body, ".end", ""])


# The kit's varactor model overflows a function or a product (cosh, *) on
# some Newton iterates of the operating point's gmin stepping, and which
# stepping factor meets such an iterate changes from deck to deck: at ff and
# -40 C one mismatch sample's twin runs failed with gminfactor=3 and passed
# with 1.5, 2, 5 and 10. A deck that stops on that overflow runs again with
# the next factor.
GMIN_FACTORS = ("3", "10", "2")
GMIN_OPTION = re.compile(r"(?m)^(\.option\b.*\bgminfactor=)(\S+)")
OVERFLOW = re.compile(r"(?m)^Error: .* out of range for (cosh|\*)\s*$")


def varactor_overflow(log):
    """True where the run stopped on the varactor model's overflow."""
    return bool(OVERFLOW.search(log))


def next_gmin(text):
    """The deck with the next stepping factor of GMIN_FACTORS, or None where none is left or it sets none."""
    found = GMIN_OPTION.search(text)
    if not found or found.group(2) not in GMIN_FACTORS:
        return None
    index = GMIN_FACTORS.index(found.group(2)) + 1
    if index == len(GMIN_FACTORS):
        return None
    return text[:found.start(2)] + GMIN_FACTORS[index] + text[found.end(2):]


def run(text, folder, name):
    """Run one deck in batch mode in folder and echo its log; raises on any error."""
    return run_timed(text, folder, name)[0]


def run_timed(text, folder, name):
    """run, which also returns the CPU seconds of every ngspice process the deck took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    total = 0.0
    while True:
        path.write_text(text)
        began = time.monotonic()
        returncode, log, cpu = execute(["ngspice", "-b", path.name], folder)
        total += cpu
        (folder / f"{name}.log").write_text(log)
        reasons = failures(log, returncode)
        echo(name, log, time.monotonic() - began, reasons, cpu)
        retry = next_gmin(text) if reasons and varactor_overflow(log) else None
        if retry is None:
            break
        print(f"# ngspice {name}: a varactor overflowed, run again with "
              f"gminfactor={GMIN_OPTION.search(retry).group(2)}", flush=True)
        text = retry
    if reasons:
        raise SimulationError(f"ngspice failed on {path}: {reasons[0]}")
    return log, total


def execute(command, folder):
    """Run command in folder; returns its exit code, stdout then stderr, and its own CPU seconds.

    The child is reaped with wait4, so its CPU time is its own even while
    other workers' runs end in the same process.
    """
    with _GATE, slot(), tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        text = []
        for handle in (out, err):
            handle.seek(0)
            text.append(handle.read().decode())
    return process.returncode, "".join(text), usage.ru_utime + usage.ru_stime


def failures(log, returncode=0):
    """Every line of a log that voids the run, and a non-zero exit code."""
    found = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if returncode != 0:
        found.append(f"exit code {returncode}")
    return found


# ------------------------------------------------------------------------------
# Log echo
# ------------------------------------------------------------------------------

ECHO_LINES = 12
ECHO_WIDTH = 150
_PRINT = threading.Lock()

# Lines that tell nothing about how a run went: blank and ruled lines, the
# operating-point table and its headings, the banner, and the notes that
# every run prints.
_QUIET = re.compile(r"^\s*$|^\s*[-*=]+\s*$|^\s*\S+\s+[-+0-9.eE]+\s*$|^Node\s+Voltage|^Circuit: |"
                    r"^\*\* |^option SCALE|^Using (SPARSE|KLU)|^Note: (No )?[Cc]ompatibility|"
                    r"^Doing analysis at TEMP|^Initial Transient Solution|^Note: Simulation executed from")


def summary(log, limit=ECHO_LINES, width=ECHO_WIDTH):
    """The informative lines of a log, each once, at most limit of them."""
    kept, seen = [], set()
    for line in log.splitlines():
        line = line.rstrip()
        if _QUIET.search(line) or line in seen:
            continue
        seen.add(line)
        kept.append(line if len(line) <= width else line[:width - 3] + "...")
    if len(kept) > limit:
        kept = kept[:limit] + [f"... {len(kept) - limit} more lines in the log"]
    return kept


def echo(name, log, seconds, reasons=(), cpu=None):
    """Print a run's log summary on stdout, the lines that void it first.

    Every line starts with '#', so that no figure is read from it.
    """
    status = "FAILED" if reasons else "ok"
    shown = list(dict.fromkeys(reasons))[:ECHO_LINES] + summary(log)
    head = f"# ngspice {name}: {status} in {seconds:.0f} s"
    if cpu is not None:
        head += f", cpu {cpu:.1f} s"
    lines = [head] + [f"#   {line[:ECHO_WIDTH]}" for line in shown]
    with _PRINT:
        print("\n".join(lines), flush=True)


def cpu_seconds():
    """CPU seconds of this process and of every child it has reaped."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def print_cpu():
    """The bench's own total, as a figure, after every run it made."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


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
