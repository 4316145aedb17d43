# ------------------------------------------------------------------------------
# test_osc_response.py : tuning response of the behavioural oscillator
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/osdi/osc_behav.osdi"

STEP_AT = 20e-9
EDGE = 10e-12
READS = (20e-9, 60e-9, 200e-9, 400e-9)

DECK = """behavioural oscillator, tuning step
.model oscm osc_behav f_fit=4.0e9 k_p=80e6 k_i=200e6 level=1.5 {response}
vp vp 0 pwl(0 0.9 {at} 0.9 {end} {vp_end})
vi vint 0 pwl(0 0.85 {at} 0.85 {end} {vint_end})
n1 vp vint fb excess 0 oscm
c1 fb 0 5f
.tran 5p 420n 0 20p
{reads}
.end
"""


def simulate(tmp_path, response, vp_step=0.0, vint_step=0.0):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is not built; run make first")
    reads = "\n".join(f".meas tran cycles{index} find v(excess) at={at:g}" for index, at in enumerate(READS))
    text = DECK.format(response=response, at=STEP_AT, end=STEP_AT + EDGE, vp_end=0.9 + vp_step,
                       vint_end=0.85 + vint_step, reads=reads)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    found = dict(re.findall(r"(?m)^cycles(\d)\s*=\s*(\S+)", done.stdout))
    assert sorted(found) == [str(index) for index in range(len(READS))], done.stdout[-2000:]
    return [float(found[str(index)]) for index in range(len(READS))]


def doublet_cycles(gain, step, share, tau, at):
    """Excess cycles at time at of a step at STEP_AT through (1 + s share tau) / (1 + s tau)."""
    t = max(at - STEP_AT - EDGE / 2, 0.0)
    return gain * step * (t - (1 - share) * tau * -math.expm1(-t / tau))


@pytest.mark.parametrize("share, tau", [(0.5, 50e-9), (0.8, 150e-9)])
def test_vp_step_reaches_the_oscillator_through_its_doublet(tmp_path, share, tau):
    cycles = simulate(tmp_path, f"share_p={share} tau_p={tau}", vp_step=0.05)
    expected = [doublet_cycles(80e6, 0.05, share, tau, at) for at in READS]
    assert cycles == pytest.approx(expected, rel=2e-3, abs=2e-3)
    # at once only the share, so the count falls behind a whole step by (1 - share) tau
    assert 80e6 * 0.05 * (READS[-1] - STEP_AT) - cycles[-1] == pytest.approx(
        80e6 * 0.05 * (1 - share) * tau * -math.expm1(-(READS[-1] - STEP_AT) / tau), rel=0.01)


def test_vint_step_reaches_the_oscillator_through_its_own_doublet(tmp_path):
    cycles = simulate(tmp_path, "share_p=0.5 tau_p=50n share_i=0.6 tau_i=80n", vint_step=0.02)
    assert cycles == pytest.approx([doublet_cycles(200e6, 0.02, 0.6, 80e-9, at) for at in READS], rel=2e-3, abs=2e-3)


def test_no_step_leaves_the_oscillator_at_its_fit(tmp_path):
    cycles = simulate(tmp_path, "share_p=0.5 tau_p=50n share_i=0.6 tau_i=80n")
    assert cycles == pytest.approx([0.0] * len(READS), abs=1e-6)
