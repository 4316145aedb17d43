# ------------------------------------------------------------------------------
# test_bandwidth.py : loop constants of the short bandwidth bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

import model
from pllbench import loopmodel, oscillator, response

BENCH = Path(__file__).resolve().parents[1] / "benches" / "bandwidth.py"
_spec = importlib.util.spec_from_file_location("bandwidth", BENCH)
bandwidth = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bandwidth)

SURFACE = {"f_fit": 4.0e9, "k_p": 105e6, "k_i": 88e6, "k_ii": 0.0, "k_pi": 0.0, "k_pp": 0.0}
BLOCKS = {
    "loads":  {"c_vp": 0.45e-12, "c_vint": 0.5e-12},
    "filter": {"r_ohm": 16.3e3, "cp_f": 0.15e-12, "ci_f": 10.3e-12},
    "pumps":  {"p_up_a": 505e-6, "p_dn_a": 495e-6, "i_up_a": 502e-6, "i_dn_a": 498e-6},
    "reset":  150e-12,
    "delay":  400e-12,
    "slopes": {0.50: 50e6, 0.85: 88e6, 1.20: 130e6},
    "response": {"vp": response.Response(fast_hz_per_v=63e6, settled_hz_per_v=112.5e6, tau_s=150e-9),
                 "vint": response.Response(fast_hz_per_v=61e6, settled_hz_per_v=100e6, tau_s=120e-9),
                 "cpu_s": 70.0},
    "loaded": {"kp_hz_per_v": 150e6, "ki_hz_per_v": 110e6, "vp_ripple_v": 0.1, "cpu_s": 90.0},
}


def stub_blocks(monkeypatch, blocks, seen):
    monkeypatch.setattr(loopmodel, "fit_oscillator", lambda corner, folder, code, centre: (13, dict(SURFACE), 0.2e6))
    monkeypatch.setattr(oscillator, "solve_vint", lambda surface, vp: 0.85)

    def run_blocks(jobs, workers=3):
        seen["jobs"] = sorted(jobs)
        return blocks

    monkeypatch.setattr(loopmodel, "run_blocks", run_blocks)


def test_measured_takes_the_loop_runs_alone(monkeypatch, tmp_path):
    seen = {}
    stub_blocks(monkeypatch, BLOCKS, seen)
    found = loopmodel.measured(None, tmp_path)
    assert seen["jobs"] == ["delay", "filter", "loads", "pumps", "reset", "response"]
    assert "loaded" not in found and "slopes" not in found
    found = loopmodel.measured(None, tmp_path, with_lock_points=True)
    assert seen["jobs"] == ["delay", "filter", "loaded", "loads", "pumps", "reset", "response", "slopes"]
    assert found["loaded"]["kp_hz_per_v"] == 150e6
    p = found["parameters"]
    assert p.ip_a == pytest.approx(500e-6)
    assert p.r_ohm == pytest.approx(16.3e3)
    assert p.cp_f == pytest.approx(0.6e-12)
    assert p.ci_f == pytest.approx(10.8e-12)
    assert (found["code"], found["vint"]) == (13, 0.85)
    assert (p.kp_fast_share, p.kp_bias_tau_s) == pytest.approx((0.56, 150e-9))
    assert (p.ki_fast_share, p.ki_bias_tau_s) == pytest.approx((0.61, 120e-9))


def test_half_resistor_lowers_the_bandwidth(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    whole = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))["worst_bandwidth"][1]
    halved = dict(BLOCKS, filter=dict(BLOCKS["filter"], r_ohm=8.15e3))
    stub_blocks(monkeypatch, halved, {})
    half = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))["worst_bandwidth"][1]
    assert 0.4 < half / whole < 0.75


def test_worst_lock_point_is_the_model_bench_own(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    found = loopmodel.measured(None, tmp_path, with_lock_points=True)
    worst = loopmodel.worst_lock_point(found)
    assert sorted(worst["sets"]) == sorted(loopmodel.LOCK_VINT)
    # the loaded 150 MHz/V over the fitted 105 MHz/V, and the loaded 110 MHz/V
    # over the pairs' source-driven 100 MHz/V
    assert worst["kp_scale"] == pytest.approx(150 / 105)
    assert worst["ki_scale"] == pytest.approx(1.1)
    sets = loopmodel.lock_point_sets(found["parameters"], found["surface"], found["slopes"],
                                     scale=150 / 105, ki_scale=1.1)
    assert worst["worst_margin"] == model.lock_points(sets, 3e6, 5e6)["worst_margin"]
    for vint, p in worst["sets"].items():
        assert p.kp_hz_per_v == pytest.approx(150e6)
        assert p.ki_hz_per_v == pytest.approx(1.1 * BLOCKS["slopes"][vint])


def test_lock_points_need_the_loaded_gains_and_the_slopes(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    with pytest.raises(loopmodel.measure.MeasureError, match="slopes"):
        loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path))
    found = loopmodel.measured(None, tmp_path, with_lock_points=True)
    del found["loaded"]
    with pytest.raises(loopmodel.measure.MeasureError, match="loaded"):
        loopmodel.worst_lock_point(found)


def test_load_changes_of_both_gains_and_their_worst(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    found = loopmodel.measured(None, tmp_path, with_lock_points=True)
    changes = loopmodel.load_changes(found)
    assert changes == pytest.approx({"kp": 150 / 112.5 - 1, "ki": 0.1})
    lines = loopmodel.loaded_lines(found)
    assert "kp_load_change_pct = 33.33" in lines
    assert "ki_load_change_pct = 10.00" in lines
    assert "tuning_load_change_pct = 33.33" in lines
    assert "vp_ripple_mv = 100.0" in lines
    # a lower loaded Ki is the larger change
    stub_blocks(monkeypatch, dict(BLOCKS, loaded=dict(BLOCKS["loaded"], kp_hz_per_v=115e6, ki_hz_per_v=50e6)), {})
    found = loopmodel.measured(None, tmp_path, with_lock_points=True)
    assert "tuning_load_change_pct = 50.00" in loopmodel.loaded_lines(found)


def test_a_stronger_loaded_gain_raises_the_bandwidth(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    strong = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))
    weak_blocks = dict(BLOCKS, loaded=dict(BLOCKS["loaded"], kp_hz_per_v=75e6))
    stub_blocks(monkeypatch, weak_blocks, {})
    weak = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))
    for vint in loopmodel.LOCK_VINT:
        assert 1.4 < strong["bandwidth_hz"][vint] / weak["bandwidth_hz"][vint] < 2.1


def test_local_kp_scale_needs_a_loaded_gain():
    for gain in (float("nan"), 0.0, -112.5e6):
        found = {"surface": SURFACE, "vint": 0.85, "loaded": {"kp_hz_per_v": gain}}
        with pytest.raises(loopmodel.measure.MeasureError):
            loopmodel.kp_scale(found)


@pytest.mark.parametrize("missing", ["pumps", "response"])
def test_missing_block_fails(monkeypatch, tmp_path, missing):
    blocks = {name: value for name, value in BLOCKS.items() if name != missing}
    stub_blocks(monkeypatch, blocks, {})
    with pytest.raises(KeyError):
        loopmodel.measured(None, tmp_path)


def test_the_doublet_lowers_the_bench_bandwidth(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    slow = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))
    settled = {"vp": response.Response(112.5e6, 112.5e6, 150e-9), "vint": response.Response(100e6, 100e6, 120e-9),
               "cpu_s": 70.0}
    stub_blocks(monkeypatch, dict(BLOCKS, response=settled), {})
    plain = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path, with_lock_points=True))
    for vint in loopmodel.LOCK_VINT:
        assert slow["bandwidth_hz"][vint] < 0.8 * plain["bandwidth_hz"][vint]
        assert slow["phase_margin_deg"][vint] < plain["phase_margin_deg"][vint] - 3


def test_bench_script_loads():
    assert callable(bandwidth.main)


def test_the_small_start_set_takes_the_loaded_gains(monkeypatch, tmp_path):
    seen = {}
    stub_blocks(monkeypatch, BLOCKS, seen)
    with pytest.raises(loopmodel.measure.MeasureError, match="loaded"):
        loopmodel.loaded_set(loopmodel.measured(None, tmp_path))
    found = loopmodel.measured(None, tmp_path, with_loaded=True)
    assert seen["jobs"] == ["delay", "filter", "loaded", "loads", "pumps", "reset", "response"]
    assert "slopes" not in found
    p, tuning = loopmodel.loaded_set(found)
    assert (p.kp_hz_per_v, p.ki_hz_per_v) == (150e6, 110e6)
    assert (tuning.kp_hz_per_v, tuning.ki_hz_per_v) == (150e6, 110e6)
    assert (tuning.kii_hz_per_v2, tuning.kpi_hz_per_v2, tuning.kpp_hz_per_v2) == (0.0, 0.0, 0.0)
    assert (p.kp_fast_share, p.ki_fast_share) == pytest.approx((0.56, 0.61))
