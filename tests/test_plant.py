# ------------------------------------------------------------------------------
# test_plant.py : known answers of the logic bench's plant and tables
# ------------------------------------------------------------------------------

import math

import pytest

from model import plant
from model.plant import PlantError
from tb import make_tuning


def flat_table(centre_hz=4.0e9, step_hz=14e6, half_swing_hz=30e6):
    middle = [centre_hz - step_hz * (code - 31) for code in range(plant.CODES)]
    return plant.TuningTable([f - half_swing_hz for f in middle], [f + half_swing_hz for f in middle], "test")


def locked_plant(table, band):
    model = plant.Plant(table)
    model.drive(vco_en=1, arm=1, hold=0, preset=0, band=band)
    return model


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def test_frequency_at_both_window_ends_and_between():
    table = flat_table()
    assert table.frequency(31, 0.50) == pytest.approx(3.970e9)
    assert table.frequency(31, 1.20) == pytest.approx(4.030e9)
    assert table.frequency(31, 0.85) == pytest.approx(4.000e9)
    assert table.frequency(31, 0.675) == pytest.approx(3.985e9)


def test_higher_code_is_lower_frequency():
    table = flat_table()
    assert table.frequency(32, 0.85) == pytest.approx(3.986e9)
    assert table.frequency(30, 0.85) == pytest.approx(4.014e9)


def test_vint_for_inverts_frequency():
    table = flat_table()
    assert table.vint_for(30, 4.0e9) == pytest.approx(0.85 - 14e6 / (60e6 / 0.7))
    assert table.frequency(30, table.vint_for(30, 4.0e9)) == pytest.approx(4.0e9)


def test_shift_moves_every_code():
    table = flat_table().shifted(100e6)
    assert table.frequency(0, 0.5) == pytest.approx(flat_table().frequency(0, 0.5) + 100e6)
    assert table.frequency(63, 1.2) == pytest.approx(flat_table().frequency(63, 1.2) + 100e6)


def test_table_with_falling_tuning_fails():
    low = [4.0e9] * plant.CODES
    high = list(low)
    high[5] = 3.9e9
    with pytest.raises(PlantError):
        plant.TuningTable(low, high)


def test_table_with_missing_code_fails():
    with pytest.raises(PlantError):
        plant.TuningTable([4.0e9] * 63, [4.1e9] * 63)


# ------------------------------------------------------------------------------
# vint and fb
# ------------------------------------------------------------------------------

def test_preset_puts_vint_at_vmid():
    model = plant.Plant(flat_table())
    model.vint = 0.6
    model.drive(vco_en=1, arm=1, hold=1, preset=1, band=31)
    assert model.vint == pytest.approx(0.85)
    model.advance(1e-6)
    assert model.vint == pytest.approx(0.85)


def test_hold_keeps_vint():
    model = plant.Plant(flat_table())
    model.vint = 0.7
    model.drive(vco_en=0, arm=0, hold=1, preset=0, band=20)
    model.advance(50e-6)
    assert model.vint == 0.7


def test_closed_loop_moves_one_time_constant():
    model = locked_plant(flat_table(), band=30)
    target = flat_table().vint_for(30, 4.0e9)
    model.advance(plant.SETTLING_S)
    expected = 0.85 + (target - 0.85) * (1 - math.exp(-1))
    assert model.vint == pytest.approx(expected, abs=1e-9)
    model.advance(20 * plant.SETTLING_S)
    assert model.frequency() == pytest.approx(4.0e9, abs=1e3)


def test_closed_loop_rises_and_falls_toward_target():
    above = locked_plant(flat_table(), band=32)
    below = locked_plant(flat_table(), band=30)
    above.advance(1e-7)
    below.advance(1e-7)
    assert above.vint > 0.85
    assert below.vint < 0.85


def test_vint_clamps_at_both_window_ends():
    low = locked_plant(flat_table(), band=20)
    high = locked_plant(flat_table(), band=42)
    low.advance(10e-6)
    high.advance(10e-6)
    assert low.vint == pytest.approx(plant.VINT_LOW)
    assert high.vint == pytest.approx(plant.VINT_HIGH)


def test_fb_is_oscillator_over_32():
    model = locked_plant(flat_table(), band=31)
    assert model.fb_period() == pytest.approx(8e-9)
    model.drive(vco_en=1, arm=1, hold=0, preset=0, band=30)
    assert model.fb_period() == pytest.approx(32 / 4.014e9)


def test_fb_held_low_without_arm_or_oscillator():
    model = locked_plant(flat_table(), band=31)
    model.drive(vco_en=1, arm=0, hold=0, preset=0, band=31)
    assert model.fb_period() is None
    model.drive(vco_en=0, arm=1, hold=1, preset=0, band=31)
    assert model.fb_period() is None
    assert model.frequency() == 0.0


# ------------------------------------------------------------------------------
# Reference search
# ------------------------------------------------------------------------------

def test_clean_search_picks_nearest_code():
    assert plant.clean_search(flat_table()) == [31]
    assert plant.clean_search(flat_table(3.9e9)) == [24]
    assert plant.clean_search(flat_table(4.1e9)) == [38]


def test_clean_search_keeps_near_ties_in_both_orders():
    assert plant.clean_search(flat_table(4.0e9 + 7e6)) == [31, 32]
    assert plant.clean_search(flat_table(4.0e9 - 7e6)) == [30, 31]


def test_clean_search_outside_the_bank_in_both_directions():
    assert plant.clean_search(flat_table().shifted(600e6)) == []
    assert plant.clean_search(flat_table().shifted(-600e6)) == []


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def osc_log(skip=None, garble=None):
    lines = ["f_low_ghz = 3.5"]
    for code in range(plant.CODES):
        for end, swing in (("low", -0.03), ("high", 0.03)):
            name = f"code_{code}_{end}_ghz"
            if name == skip:
                continue
            value = "nan?" if name == garble else f"{4.0 - 0.014 * (code - 31) + swing:.6f}"
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_table_from_log_round_trip(tmp_path):
    table = make_tuning.from_log(osc_log(), "osc bench, corner tt, schematic")
    assert table.frequency(17, 0.50) == pytest.approx((4.0 - 0.014 * (17 - 31) - 0.03) * 1e9)
    assert table.frequency(17, 1.20) == pytest.approx((4.0 - 0.014 * (17 - 31) + 0.03) * 1e9)
    table.write(tmp_path / "tuning.csv")
    again = plant.read_table(tmp_path / "tuning.csv")
    assert again.run == "osc bench, corner tt, schematic"
    assert again.frequency(63, 0.85) == pytest.approx(table.frequency(63, 0.85), rel=1e-9)


def test_log_missing_a_code_fails():
    with pytest.raises(PlantError):
        make_tuning.from_log(osc_log(skip="code_17_high_ghz"), "run")


def test_log_with_garbled_value_fails():
    with pytest.raises(PlantError):
        make_tuning.from_log(osc_log(garble="code_17_low_ghz"), "run")


def test_linear_table_matches_its_spread():
    table = make_tuning.linear(-100e6)
    assert table.frequency(31, 0.85) == pytest.approx(3.9e9)
    assert table.frequency(30, 0.85) - table.frequency(31, 0.85) == pytest.approx(14e6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlantError):
        plant.read_table(tmp_path / "absent.csv")


def test_table_without_run_line_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    flat_table().write(path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(PlantError):
        plant.read_table(path)


def test_table_with_short_or_garbled_rows_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    flat_table().write(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(PlantError):
        plant.read_table(path)
    path.write_text("\n".join(lines[:10] + ["9,abc,4.1"] + lines[11:]) + "\n")
    with pytest.raises(PlantError):
        plant.read_table(path)
