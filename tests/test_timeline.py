# ------------------------------------------------------------------------------
# test_timeline.py : wake timeline read from the RTL
# ------------------------------------------------------------------------------

import pytest

import model
from model import ModelError, timeline

NS = 1e-9
PERIOD = 8 * NS
SOURCE = timeline.RTL.read_text()


def variant(tmp_path, old, new, count=1):
    assert SOURCE.count(old) >= count
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(SOURCE.replace(old, new))
    return path


def test_project_rtl_gives_release_at_152_ns():
    found = model.read_timeline()
    assert (found.synchroniser, found.start_cycles, found.logic_ratio) == (2, 6, 2)
    assert found.enable_s(PERIOD) == pytest.approx(48 * NS)
    assert found.arm_s(PERIOD) == pytest.approx(144 * NS)
    assert found.release_s(PERIOD, 40 * NS) == pytest.approx(152 * NS)


def test_each_constant_moves_the_release(tmp_path):
    longer = timeline.read(variant(tmp_path, "START_CYCLES    = 6;", "START_CYCLES    = 9;"))
    assert longer.release_s(PERIOD, 40 * NS) == pytest.approx((152 + 3 * 16) * NS)
    text = (SOURCE.replace("logic [1:0] standby_sync;", "logic [2:0] standby_sync;")
                  .replace("standby_request = standby_sync[1]", "standby_request = standby_sync[2]"))
    path = tmp_path / "deeper.sv"
    path.write_text(text)
    assert timeline.read(path).release_s(PERIOD, 40 * NS) == pytest.approx((152 + 16) * NS)


def test_missing_or_changed_constants_fail(tmp_path):
    cases = [
        ("localparam int START_CYCLES    = 6;", ""),
        ("timer   <= 12'(START_CYCLES - 1);", "timer   <= 12'(START_CYCLES);"),
        ("logic [1:0] standby_sync;", "logic standby_sync;"),
        ("standby_request = standby_sync[1]", "standby_request = standby_sync[0]"),
        ("clk_half <= ~clk_half;", "clk_half <= clk_half;"),
        ("assign clk_logic = clk_half;", "assign clk_logic = ref_clk;"),
    ]
    for old, new in cases:
        with pytest.raises(ModelError):
            timeline.read(variant(tmp_path, old, new))
    with pytest.raises(ModelError):
        timeline.read(tmp_path / "missing.sv")


def test_commented_constant_does_not_count(tmp_path):
    path = variant(tmp_path, "localparam int START_CYCLES    = 6;", "// localparam int START_CYCLES    = 6;")
    with pytest.raises(ModelError):
        timeline.read(path)


def test_start_up_longer_than_the_wait_fails():
    found = model.read_timeline()
    assert found.release_s(PERIOD, 96 * NS) == pytest.approx(152 * NS)
    with pytest.raises(ModelError):
        found.release_s(PERIOD, 97 * NS)
    with pytest.raises(ModelError):
        found.release_s(PERIOD, float("nan"))
