# ------------------------------------------------------------------------------
# test_bandwidth.py : loop constants of the short bandwidth bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

import model
from pllbench import loopmodel, oscillator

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
    assert seen["jobs"] == ["delay", "filter", "loads", "pumps", "reset"]
    p = found["parameters"]
    assert p.ip_a == pytest.approx(500e-6)
    assert p.r_ohm == pytest.approx(16.3e3)
    assert p.cp_f == pytest.approx(0.6e-12)
    assert p.ci_f == pytest.approx(10.8e-12)
    assert (found["code"], found["vint"]) == (13, 0.85)


def test_half_resistor_lowers_the_bandwidth(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    whole = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path))["worst_bandwidth"][1]
    halved = dict(BLOCKS, filter=dict(BLOCKS["filter"], r_ohm=8.15e3))
    stub_blocks(monkeypatch, halved, {})
    half = loopmodel.worst_lock_point(loopmodel.measured(None, tmp_path))["worst_bandwidth"][1]
    assert 0.4 < half / whole < 0.75


def test_worst_lock_point_is_the_model_bench_own(monkeypatch, tmp_path):
    stub_blocks(monkeypatch, BLOCKS, {})
    found = loopmodel.measured(None, tmp_path)
    worst = loopmodel.worst_lock_point(found)
    assert sorted(worst["sets"]) == sorted(loopmodel.LOCK_VINT)
    sets = loopmodel.lock_point_sets(found["parameters"], found["surface"])
    assert worst["worst_margin"] == model.lock_points(sets, 3e6, 5e6)["worst_margin"]


def test_missing_block_fails(monkeypatch, tmp_path):
    blocks = {name: value for name, value in BLOCKS.items() if name != "pumps"}
    stub_blocks(monkeypatch, blocks, {})
    with pytest.raises(KeyError):
        loopmodel.measured(None, tmp_path)


def test_bench_script_loads():
    assert callable(bandwidth.main)
