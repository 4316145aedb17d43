# ------------------------------------------------------------------------------
# test_crossings.py : crossings table from bench logs
# ------------------------------------------------------------------------------

import pytest

import crossings


def write_log(root, bench, corner, text):
    log_name, _ = crossings.FIGURES[bench]
    path = root / bench / "spec" / bench / corner / log_name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_figures_reads_numbers_and_skips_the_rest():
    found = crossings.figures("kp_mhz_per_v = 99.5\n# ngspice osc_00_0: ok in 8 s\nvref = 9.04e-01\n"
                              "label = text\nbad = nan\nkp_mhz_per_v = 101.0\n")
    assert found == {"kp_mhz_per_v": 101.0, "vref": 0.904}


def test_gain_spread_in_either_order():
    kp = {"tt": 100.0, "ss_cold": 80.0, "ff_hot_low": 110.0}
    ip = {"tt": 500.0, "ss_cold": 400.0, "ff_hot_low": -520.0}
    spread, high, low = crossings.gain_spread(kp, ip)
    assert spread == pytest.approx(110 * 520 / (80 * 400))
    assert (high, low) == ("ff_hot_low", "ss_cold")
    reverse = dict(reversed(list(kp.items())))
    assert crossings.gain_spread(reverse, ip) == (spread, high, low)


def test_gain_spread_needs_two_corners():
    with pytest.raises(crossings.CrossingsError):
        crossings.gain_spread({"tt": 100.0}, {"tt": 500.0, "ss_cold": 400.0})
    with pytest.raises(crossings.CrossingsError):
        crossings.gain_spread({}, {})


def test_table_marks_a_missing_run(tmp_path):
    write_log(tmp_path, "osc", "tt", "kp_mhz_per_v = 100\nf_low_ghz = 3.46\n")
    write_log(tmp_path, "cp_match", "tt", "p_up_ua_090 = 500\n")
    write_log(tmp_path, "osc", "ss_cold", "kp_mhz_per_v = 80\n")
    write_log(tmp_path, "cp_match", "ss_cold", "p_up_ua_090 = 400\n")
    (tmp_path / "osc.log").write_text("row osc_low_edge, met on the schematic: 3.46 GHz (at most 3.9) at tt\n")
    text = crossings.table(tmp_path)
    assert "| osc | kp_mhz_per_v | 100 | 80 | no value | no value | no value | no value |" in text
    assert "| osc | f_low_ghz | 3.46 | no value |" in text
    assert "spreads by 1.562 over the crossings (tt highest, ss_cold lowest)" in text
    assert "- osc_low_edge: met on the schematic" in text


def test_table_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.table(tmp_path / "absent")


def test_corner_lines_come_from_the_configuration():
    settings = crossings.corner_settings()
    assert crossings.corner_line("ss_cold", settings) == "| ss_cold | ss | 1.71 | -40 | low |"
    assert crossings.corner_line("ss_cold_rc_high", settings) == "| ss_cold_rc_high | ss | 1.71 | -40 | high |"
    assert crossings.corner_line("tt", settings) == "| tt | tt | 1.80 | 27 | typical |"
    with pytest.raises(crossings.CrossingsError):
        crossings.corner_line("nocorner", settings)
