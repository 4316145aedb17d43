# ------------------------------------------------------------------------------
# test_osc_behav.py : behavioural oscillator against known periods
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/osdi/osc_behav.osdi"

DECK = """behavioural oscillator
.model oscm osc_behav f_fit=4.004e9 k_p=80e6 k_i=200e6 level=1.5
vp vp 0 {vp}
vi vint 0 0.85
n1 vp vint fb excess 0 oscm
c1 fb 0 5f
.tran 5p 200n 0 20p
.meas tran first when v(fb)=0.75 rise=2
.meas tran last when v(fb)=0.75 rise=22
.meas tran period param='(last-first)/20'
.meas tran cycles find v(excess) at=200n
.end
"""


def simulate(tmp_path, vp):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is not built; run make first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (tmp_path / "deck.sp").write_text(DECK.format(vp=vp))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    values = dict(re.findall(r"(?m)^(period|cycles)\s*=\s*(\S+)", done.stdout))
    assert set(values) == {"period", "cycles"}, done.stdout[-2000:]
    return float(values["period"]), float(values["cycles"])


def test_divided_period_and_excess_phase(tmp_path):
    period, cycles = simulate(tmp_path, 0.9)
    assert period == pytest.approx(32 / 4.004e9, rel=1e-5)
    assert cycles == pytest.approx(4e6 * 200e-9, rel=1e-3)


def test_higher_vp_runs_faster(tmp_path):
    period, cycles = simulate(tmp_path, 1.0)
    # 0.1 V at 80 MHz/V adds 8 MHz to the 4 MHz offset
    assert period == pytest.approx(32 / 4.012e9, rel=1e-5)
    assert cycles == pytest.approx(12e6 * 200e-9, rel=1e-3)
