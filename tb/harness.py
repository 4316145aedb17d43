# ------------------------------------------------------------------------------
# harness.py : plant driver, monitors and checks of the logic bench
# ------------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import plant  # noqa: E402

REF_PERIOD_NS = 8
LOGIC_PERIOD_NS = 16
UPDATE_CYCLES = 4

OUTPUTS = ("clk_logic", "en", "vco_en", "div_rst", "arm", "hold", "preset", "band", "lock", "cal_fail",
           "reg_rdata")
WATCHED = ("en", "vco_en", "div_rst", "arm", "hold", "preset", "band", "lock", "cal_fail")

# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

CONTROL    = 0
TOLERANCE  = 1
STATUS     = 2
MANUAL     = 3
BAND       = 4
COUNT_LOW  = 5
COUNT_HIGH = 6

RECALIBRATE = 0x01
OVERRIDE    = 0x02

STATE = {"BIAS": 0, "START": 1, "SEARCH_BEGIN": 2, "SEARCH": 3, "PICK": 4, "CLOSE": 5, "ACQUIRE": 6,
         "LOCKED": 7, "STANDBY": 8, "WAKE": 9, "CHECK": 10, "FAIL": 11}

# ------------------------------------------------------------------------------
# Timing of the sequence
# ------------------------------------------------------------------------------

WINDOW_NS = (1024 + 16) * LOGIC_PERIOD_NS
BIAS_NS = 2048 * LOGIC_PERIOD_NS
SEARCH_NS = BIAS_NS + 7 * WINDOW_NS + 20 * LOGIC_PERIOD_NS
LOCK_LIMIT_NS = SEARCH_NS + 6 * WINDOW_NS
COUNT_TOLERANCE = 2


def now_ns():
    return get_sim_time("ns")


def pause(ns):
    return Timer(max(1, round(ns * 1000)), "ps")


def known(value):
    return value.is_resolvable


class Checks:
    """Counts failed checks of one case without stopping it."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = 0
        self.failed = []
        self.reset_unknowns = 0

    def expect(self, condition, text):
        self.checks += 1
        if not condition:
            self.failed.append(text)
            self.dut._log.error(f"{self.case}: {text} at {now_ns():.1f} ns")
        return bool(condition)

    def record(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        entry = {"case": self.case, "checks": self.checks, "failures": len(self.failed),
                 "failed": self.failed, "reset_unknowns": self.reset_unknowns}
        with open(path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")


def table(name):
    folder = os.environ.get("LOGIC_TABLES")
    if not folder:
        raise RuntimeError("LOGIC_TABLES is not set")
    return plant.read_table(Path(folder) / f"tuning_{name}.csv")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """The RTL with its ref clock, the plant on fb and a record of every output edge."""

    def __init__(self, dut, tuning):
        self.dut = dut
        self.plant = plant.Plant(tuning)
        self.history = {name: [] for name in WATCHED}
        self.tasks = []
        self.clock = None
        self.updated_ns = 0.0

    # start and stop

    def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.standby.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.fb.value = 0
        self.clock = Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns", impl="gpi")
        self.clock.start()
        self.updated_ns = now_ns()
        self.tasks.append(cocotb.start_soon(self.drive_fb()))
        for name in WATCHED:
            self.tasks.append(cocotb.start_soon(self.watch(name)))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        if self.clock is not None:
            self.clock.stop()

    async def reset(self, length_ns=100):
        self.dut.rst_n.value = 0
        await pause(length_ns)
        self.dut.rst_n.value = 1

    # plant

    def read_outputs(self):
        dut = self.dut
        values = [dut.vco_en.value, dut.arm.value, dut.hold.value, dut.preset.value, dut.band.value]
        if not all(known(value) for value in values):
            return False, False, True, False, 0
        return (int(values[0]), int(values[1]), int(values[2]), int(values[3]), values[4].to_unsigned())

    def update_plant(self):
        now = now_ns()
        self.plant.advance((now - self.updated_ns) * 1e-9)
        self.plant.drive(*self.read_outputs())
        self.updated_ns = now

    async def drive_fb(self):
        fb = self.dut.fb
        level = 0
        edge_ps = None
        fb.value = 0
        while True:
            self.update_plant()
            period = self.plant.fb_period()
            if period is None:
                level = 0
                edge_ps = None
                fb.value = 0
                await Timer(REF_PERIOD_NS, "ns")
                continue

            # Edges are placed from a running sum, so rounding to the 1 ps
            # step never accumulates into a frequency error.
            half_ps = period * 1e12 / 2
            if edge_ps is None:
                edge_ps = float(get_sim_time("ps"))
            placed = round(edge_ps)
            for _ in range(2 * UPDATE_CYCLES):
                edge_ps += half_ps
                step = round(edge_ps) - placed
                placed += step
                await Timer(step, "ps")
                level ^= 1
                fb.value = level

    # history

    async def watch(self, name):
        signal = getattr(self.dut, name)
        self.history[name].append((now_ns(), self.value(name)))
        while True:
            await signal.value_change
            self.history[name].append((now_ns(), self.value(name)))

    def value(self, name):
        value = getattr(self.dut, name).value
        if not known(value):
            return None
        return value.to_unsigned() if len(value) > 1 else int(value)

    def edges(self, name, value, start_ns=0.0, stop_ns=float("inf")):
        """Times at which name took value within the span."""
        return [time for time, seen in self.history[name] if seen == value and start_ns <= time <= stop_ns]

    def value_at(self, name, time_ns):
        found = None
        for time, seen in self.history[name]:
            if time > time_ns:
                break
            found = seen
        return found

    # waits

    async def wait_for(self, name, value, limit_ns):
        """Time at which name equals value, or None within the limit."""
        signal = getattr(self.dut, name)
        stop = now_ns() + limit_ns
        while True:
            if self.value(name) == value:
                return now_ns()
            left = stop - now_ns()
            if left <= 0:
                return None
            await First(signal.value_change, pause(left))

    # register bus, driven on the falling edge of clk_logic

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_logic)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.reg_addr.value = address
        dut.reg_we.value = 0
        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        value = dut.reg_rdata.value
        return value.to_unsigned() if known(value) else -1

    async def read_count(self):
        low = await self.read(COUNT_LOW)
        high = await self.read(COUNT_HIGH)
        return -1 if min(low, high) < 0 else high << 8 | low

    # common checks

    def frequency_error_counts(self):
        return (self.plant.frequency() - plant.TARGET_HZ) / plant.COUNT_HZ

    def unknown_outputs(self):
        return [name for name in OUTPUTS if not known(getattr(self.dut, name).value)]
