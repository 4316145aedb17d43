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


# ------------------------------------------------------------------------------
# Loop decks
# ------------------------------------------------------------------------------

def loop_model_line(tmp_path, response):
    from pllbench import closedloop, spice

    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(
        ".subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n\n.ends\n"
        ".subckt tank d_p d_n g_p g_n ct_d ct_g\n.ends\n")
    corner = spice.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                           "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(tmp_path)})
    surface = {"f_fit": 4.01e9, "k_p": 60e6, "k_i": 150e6, "k_ii": -40e6, "k_pi": 5e6, "k_pp": 1e6}
    setup = closedloop.Setup(surface, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3, response)
    lines = closedloop.loop_lines(corner, setup, 23.5, "dc 0", vint=0.85)
    return next(line for line in lines if line.startswith(".model oscfit"))


def test_loop_decks_pass_the_measured_response(tmp_path):
    line = loop_model_line(tmp_path, {"share_p": 0.48, "tau_p": 177e-9, "share_i": 0.47, "tau_i": 137e-9})
    for word in ("share_p=4.800000e-01", "tau_p=1.770000e-07", "share_i=4.700000e-01", "tau_i=1.370000e-07",
                 "k_p=6.000000e+07"):
        assert word in line.split()


def test_loop_decks_without_a_response_follow_the_inputs_at_once(tmp_path):
    assert "share_p" not in loop_model_line(tmp_path, None)


@pytest.mark.parametrize("response", [{"share_p": 0.48, "tau_p": 177e-9, "share_i": 0.47},
                                      {"share_p": 0.48, "tau_p": -1.0, "share_i": 0.47, "tau_i": 137e-9},
                                      {"share_p": math.nan, "tau_p": 177e-9, "share_i": 0.47, "tau_i": 137e-9}])
def test_a_missing_or_garbled_response_fails(tmp_path, response):
    from pllbench.measure import MeasureError

    with pytest.raises(MeasureError):
        loop_model_line(tmp_path, response)


def test_the_model_and_the_loop_decks_take_one_response():
    from pllbench import loopmodel, response

    found = {"vp": response.Response(64.6e6, 133.5e6, 177e-9), "vint": response.Response(59.7e6, 126.7e6, 137e-9)}
    model_values, deck_values = loopmodel.model_response(found), loopmodel.behavioural_response(found)
    assert deck_values == {"share_p": model_values["kp_fast_share"], "tau_p": model_values["kp_bias_tau_s"],
                           "share_i": model_values["ki_fast_share"], "tau_i": model_values["ki_bias_tau_s"]}
    assert model_values["kp_fast_share"] == pytest.approx(64.6 / 133.5)
