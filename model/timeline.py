# ------------------------------------------------------------------------------
# timeline.py : wake timeline read from the control logic
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

from .parameters import ModelError

RTL = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv"

START_CYCLES = re.compile(r"localparam\s+int\s+START_CYCLES\s*=\s*(\d+)\s*;")
START_LOAD = re.compile(r"timer\s*<=\s*12'\(\s*START_CYCLES\s*-\s*1\s*\)\s*;")
SYNCHRONISER = re.compile(r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*standby_sync\s*;")
REQUEST = re.compile(r"assign\s+standby_request\s*=\s*standby_sync\s*\[\s*(\d+)\s*\]\s*;")
LOGIC_CLOCK = re.compile(r"assign\s+clk_logic\s*=\s*clk_half\s*;")
HALVING = re.compile(r"always_ff\s*@\s*\(\s*posedge\s+ref_clk\b(?:(?!always_ff).)*?clk_half\s*<=\s*~\s*clk_half\s*;", re.S)


@dataclasses.dataclass(frozen=True)
class WakeTimeline:
    """The logic's wake sequence, in its own clock cycles.

    The standby request passes synchroniser flops, the state machine enters
    WAKE on the next logic edge and raises vco_en, waits start_cycles logic
    cycles, then raises arm. tspc_div16 releases the divider on the first
    reference edge after arm, and the first comparison is one reference
    period after release.
    """

    synchroniser: int
    start_cycles: int
    logic_ratio:  int

    def __post_init__(self):
        for name in ("synchroniser", "start_cycles", "logic_ratio"):
            value = getattr(self, name)
            if int(value) != value or value < 1:
                raise ModelError(f"{name} must be a whole number of at least 1, not {value}")

    def enable_s(self, period_s):
        """vco_en after the request, for a request just after a logic edge, the latest case."""
        return (self.synchroniser + 1) * self.logic_ratio * period_s

    def arm_s(self, period_s):
        return self.enable_s(period_s) + self.start_cycles * self.logic_ratio * period_s

    def release_s(self, period_s, startup_s):
        """Divider release after the request. The oscillator must have started by arm."""
        wait = self.arm_s(period_s) - self.enable_s(period_s)
        if not startup_s >= 0:
            raise ModelError(f"the start-up time {startup_s!r} is not a time")
        if startup_s > wait:
            raise ModelError(f"the oscillator starts in {startup_s * 1e9:.1f} ns, longer than the logic's "
                             f"wait of {wait * 1e9:.1f} ns")
        return self.arm_s(period_s) + period_s


def read(path=RTL):
    """The wake timeline from the RTL source. A constant that is missing or changed in form raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the logic from {path}: {error}") from None
    text = re.sub(r"//[^\n]*", "", text)

    start = START_CYCLES.findall(text)
    if len(start) != 1:
        raise ModelError(f"{path} does not define START_CYCLES once")
    if not START_LOAD.search(text):
        raise ModelError(f"{path} does not load the WAKE timer with START_CYCLES - 1")

    width = SYNCHRONISER.findall(text)
    if len(width) != 1:
        raise ModelError(f"{path} does not declare the standby synchroniser once")
    request = REQUEST.findall(text)
    if request != [width[0]]:
        raise ModelError(f"{path} does not take the standby request from the synchroniser's last flop")

    if not (LOGIC_CLOCK.search(text) and HALVING.search(text)):
        raise ModelError(f"{path} does not make clk_logic by halving ref_clk")

    return WakeTimeline(synchroniser=int(width[0]) + 1, start_cycles=int(start[0]), logic_ratio=2)
