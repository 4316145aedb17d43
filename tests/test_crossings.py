# ------------------------------------------------------------------------------
# test_crossings.py : crossings table from bench logs
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"
BANDWIDTH = (CASES / "crossings_bandwidth.log").read_text()
RELOCK = (CASES / "crossings_relock.log").read_text()
RELEASE = (CASES / "crossings_tspc_release.log").read_text()


def write_log(root, bench, corner, text):
    log_name, _ = crossings.FIGURES[bench]
    path = root / bench / "spec" / bench / corner / log_name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def bandwidth_log(ip_r_v, kp, local=None):
    """The case log with Ip * R and Kp replaced, and the twin pair's (settled gain, share at 4 MHz) added if given."""
    text = BANDWIDTH.replace("ip_r_v = 7.5000", f"ip_r_v = {ip_r_v}").replace("kp_mhz_per_v = 100.00",
                                                                             f"kp_mhz_per_v = {kp}")
    if local is None:
        return text
    return text + f"kp_settled_mhz_per_v = {local[0]}\nkp_share_4mhz = {local[1]}\n"


def bandwidth_run(ip_r_v, kp, local=None):
    return crossings.wanted_figures(bandwidth_log(ip_r_v, kp, local), crossings.FIGURES["bandwidth"][1])


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def test_figures_reads_numbers_and_skips_the_rest():
    found = crossings.figures("kp_mhz_per_v = 99.5\n# ngspice osc_00_0: ok in 8 s\nvref = 9.04e-01\n"
                              "label = text\nbad = nan\nkp_mhz_per_v = 101.0\n")
    assert found == {"kp_mhz_per_v": 101.0, "vref": 0.904}


def test_wanted_figures_of_the_case_logs():
    found = crossings.wanted_figures(BANDWIDTH, crossings.FIGURES["bandwidth"][1])
    assert found["ip_r_v"] == 7.5
    assert found["phase_margin_vint_v"] == 0.5
    assert "band_code" not in found and "cpu_s" not in found
    found = crossings.wanted_figures(RELOCK, crossings.FIGURES["relock"][1])
    assert found == {"droop_mv": 1.4, "first_error_early_bound_ps": -250.0, "first_error_late_bound_ps": 280.0,
                     "vp_swing_v": 0.3, "model_vp_swing_v": 0.35, "error_ps": 1.25}


def test_wanted_figures_keep_a_garbled_value_as_nan():
    found = crossings.wanted_figures("ip_r_v = 7.9V\nkp_mhz_per_v = nan\nlabel = text\n", ["ip_r_v", "kp_mhz_per_v"])
    assert math.isnan(found["ip_r_v"]) and math.isnan(found["kp_mhz_per_v"])
    assert set(found) == {"ip_r_v", "kp_mhz_per_v"}


def test_wanted_figures_read_names_behind_an_ngspice_plot():
    # the deck's last values sit in its 28th transient plot and in const
    found = crossings.wanted_figures(RELEASE, crossings.FIGURES["tspc_release"][1])
    assert found == {"offset_min_ns": pytest.approx(-0.287928), "offset_max_ns": pytest.approx(0.211872)}
    found = crossings.wanted_figures(RELEASE, ["division_clk", "run_delay_ns"])
    assert found == {"division_clk": pytest.approx(16.0044, abs=1e-4), "run_delay_ns": pytest.approx(4.283389)}


def test_wanted_figures_behind_a_plot_refuse_other_prefixes_and_garbled_values():
    text = "xvco.offset_min_ns = 1.0\ntran3.offset_max_ns = 0.2ns\nconst.offset_min_ns =\n"
    found = crossings.wanted_figures(text, ["offset_min_ns", "offset_max_ns"])
    assert set(found) == {"offset_max_ns"} and math.isnan(found["offset_max_ns"])


def test_table_of_the_release_bench(tmp_path):
    write_log(tmp_path, "tspc_release", "tt", RELEASE)
    write_log(tmp_path, "tspc_release", "ff_rc_high", RELEASE.replace("tran28.offset_max_ns = 2.1187200000e-01",
                                                                      "tran28.offset_max_ns = 2.3e-01"))
    text = crossings.table(tmp_path)
    assert "| tspc_release | offset_min_ns | -0.2879 | no value | no value | no value | no value | -0.2879 |" in text
    assert "| tspc_release | offset_max_ns | 0.2119 | no value | no value | no value | no value | 0.23 |" in text


# ------------------------------------------------------------------------------
# Loop gain spread
# ------------------------------------------------------------------------------

def test_gain_spread_of_known_products():
    runs = {"tt": bandwidth_run(7.5, 100.0), "ss_cold": bandwidth_run(7.0, 80.0),
            "ff_rc_high": bandwidth_run(8.0, 120.0)}
    spread, high, low, kp_name, missing = crossings.gain_spread(runs)
    assert spread == pytest.approx(8.0 * 120.0 / (7.0 * 80.0))
    assert (high, low, kp_name, missing) == ("ff_rc_high", "ss_cold", "kp_mhz_per_v", [])


def test_gain_spread_in_either_order():
    first = {"tt": bandwidth_run(7.5, 100.0), "ss_cold": bandwidth_run(7.0, 80.0),
             "ff_hot_low": bandwidth_run(8.0, 110.0)}
    reverse = dict(reversed(list(first.items())))
    assert crossings.gain_spread(reverse) == crossings.gain_spread(first)
    assert crossings.gain_spread(first)[1:3] == ("ff_hot_low", "ss_cold")
    swapped = {"tt": first["tt"], "ss_cold": first["ff_hot_low"], "ff_hot_low": first["ss_cold"]}
    spread, high, low, _, _ = crossings.gain_spread(swapped)
    assert spread == pytest.approx(8.0 * 110.0 / (7.0 * 80.0))
    assert (high, low) == ("ss_cold", "ff_hot_low")


def test_gain_spread_takes_r_into_account():
    # equal Kp, so the spread is that of Ip * R alone, not of Ip
    runs = {"tt": bandwidth_run(7.5, 100.0), "ss_rc_low": bandwidth_run(6.0, 100.0)}
    assert crossings.gain_spread(runs)[0] == pytest.approx(1.25)


def test_gain_spread_takes_the_gain_at_crossover_only_where_every_crossing_has_it():
    # 120 * 0.5 against 80 * 0.9: the crossover gains rank the other way from the fitted ones
    runs = {"tt": bandwidth_run(7.5, 100.0, (120.0, 0.5)), "ss_cold": bandwidth_run(7.5, 80.0, (80.0, 0.9))}
    spread, high, low, kp_name, _ = crossings.gain_spread(runs)
    assert (spread, high, low, kp_name) == (pytest.approx(72.0 / 60.0), "ss_cold", "tt", crossings.KP_CROSSOVER)
    runs["ff_rc_high"] = bandwidth_run(7.5, 120.0)
    spread, _, _, kp_name, _ = crossings.gain_spread(runs)
    assert (spread, kp_name) == (pytest.approx(1.5), "kp_mhz_per_v")


def test_gain_spread_needs_both_crossover_figures():
    runs = {"tt": bandwidth_run(7.5, 100.0, (120.0, 0.5)), "ss_cold": bandwidth_run(7.5, 80.0)}
    runs["ss_cold"]["kp_settled_mhz_per_v"] = 80.0
    assert crossings.gain_spread(runs)[3] == "kp_mhz_per_v"


def test_gain_spread_names_a_missing_crossing():
    runs = {"tt": bandwidth_run(7.5, 100.0), "ss_cold": None, "ff_rc_high": bandwidth_run(8.0, 120.0),
            "ss_rc_low": {"kp_mhz_per_v": 90.0}}
    spread, high, low, _, missing = crossings.gain_spread(runs)
    assert spread == pytest.approx(8.0 * 120.0 / (7.5 * 100.0))
    assert (high, low, missing) == ("ff_rc_high", "tt", ["ss_cold", "ss_rc_low"])
    lines = crossings.spread_lines(runs)
    assert "no value at ss_cold, ss_rc_low, so the spread covers 2 of the 4 crossings" in lines[1]


@pytest.mark.parametrize("ip_r_v, kp", [("7.5V", 100.0), (7.5, "nan"), (-7.5, 100.0), (0.0, 100.0)])
def test_gain_spread_refuses_a_garbled_value(ip_r_v, kp):
    runs = {"tt": bandwidth_run(7.5, 100.0), "ss_cold": bandwidth_run(ip_r_v, kp)}
    with pytest.raises(crossings.CrossingsError):
        crossings.gain_spread(runs)


def test_gain_spread_needs_two_crossings():
    with pytest.raises(crossings.CrossingsError):
        crossings.gain_spread({"tt": bandwidth_run(7.5, 100.0), "ss_cold": None})
    with pytest.raises(crossings.CrossingsError):
        crossings.gain_spread({})


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_relock_runs_in_the_folders_of_its_row():
    assert crossings.bench_suffix("relock") == "_temp_125"
    assert crossings.bench_suffix("bandwidth") == ""


def test_bench_suffix_refuses_several_values(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[[spec]]\nname = "hold"\nfigure = "relock.error_ps"\nat = { temp = [-40, 125] }\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.bench_suffix("relock", config)


def test_table_marks_missing_and_garbled_runs(tmp_path):
    write_log(tmp_path, "osc", "tt", "kp_mhz_per_v = 100\nf_low_ghz = 3.46\n")
    write_log(tmp_path, "osc", "ss_cold", "kp_mhz_per_v = 80\n")
    write_log(tmp_path, "bandwidth", "tt", bandwidth_log(7.5, 100.0))
    write_log(tmp_path, "bandwidth", "ff_rc_high", bandwidth_log(8.0, 120.0))
    write_log(tmp_path, "bandwidth", "ss_cold", bandwidth_log(7.0, "80.0x"))
    write_log(tmp_path, "relock", "ff_hot_low_temp_125", RELOCK)
    (tmp_path / "osc.log").write_text("row osc_low_edge, met on the schematic: 3.46 GHz (at most 3.9) at tt\n")
    text = crossings.table(tmp_path)
    assert "| osc | kp_mhz_per_v | 100 | 80 | no value | no value | no value | no value |" in text
    assert "| osc | f_low_ghz | 3.46 | no value |" in text
    assert "| bandwidth | kp_mhz_per_v | 100 | garbled | no value | no value | no value | 120 |" in text
    assert "| bandwidth | ip_r_v | 7.5 | 7 | no value |" in text
    assert "| relock | droop_mv | no value | no value | no value | 1.4 | no value | no value |" in text
    assert "| relock | first_error_early_bound_ps | no value | no value | no value | -250 |" in text
    assert "The spread of Ip * R * Kp could not be given: kp_mhz_per_v at ss_cold is not a positive number." in text
    assert "- osc_low_edge: met on the schematic" in text
    assert "The relock run's log is missing" in text


def test_table_gives_the_spread_with_its_gain(tmp_path):
    write_log(tmp_path, "bandwidth", "ss_cold", bandwidth_log(7.0, 80.0))
    write_log(tmp_path, "bandwidth", "ff_rc_high", bandwidth_log(8.0, 120.0))
    text = crossings.table(tmp_path)
    assert ("Ip * R * Kp spreads by 1.714 over the crossings (ff_rc_high highest, ss_cold lowest), "
            "with Ip * R (`ip_r_v`)") in text
    assert "Kp its fitted settled gain (`kp_mhz_per_v`)" in text
    assert "gave no value at tt, ss_cold_rc_high, ff_hot_low, ss_rc_low, so the spread covers 2 of the 6" in text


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


# ------------------------------------------------------------------------------
# Bandwidth window
# ------------------------------------------------------------------------------

LIMITS = {"bandwidth_mhz": (3, 5), "phase_margin_deg": (55, None)}


def test_window_lines_pass_inside_the_limits():
    runs = {"tt": {"bandwidth_mhz": 4.0, "phase_margin_deg": 66.0},
            "ff_rc_high": {"bandwidth_mhz": 4.9, "phase_margin_deg": 55.5}}
    lines = crossings.window_lines(runs, LIMITS)
    assert lines[0] == "`bandwidth_mhz` meets 3 to 5 at every crossing (4 to 4.9)."
    assert lines[1] == "`phase_margin_deg` meets at least 55 at every crossing (55.5 to 66)."


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_window_lines_name_the_miss_in_either_order(order):
    values = {"tt": {"bandwidth_mhz": 4.0, "phase_margin_deg": 66.0},
              "ss_cold": {"bandwidth_mhz": 2.9, "phase_margin_deg": 54.0}}
    lines = crossings.window_lines({corner: values[corner] for corner in order}, LIMITS)
    assert lines[0] == "`bandwidth_mhz` misses 3 to 5 at ss_cold (2.9)."
    assert lines[1] == "`phase_margin_deg` misses at least 55 at ss_cold (54)."


def test_window_lines_count_a_missing_value_as_not_met():
    runs = {"tt": {"bandwidth_mhz": 4.0, "phase_margin_deg": 66.0}, "ff_hot_low": None,
            "ss_rc_low": {"bandwidth_mhz": float("nan"), "phase_margin_deg": 60.0}}
    lines = crossings.window_lines(runs, LIMITS)
    assert lines[0] == "`bandwidth_mhz`: It has no value at ff_hot_low, ss_rc_low, so it is not met there."
    assert "not met there" in lines[1] and "ff_hot_low" in lines[1] and "ss_rc_low" not in lines[1]


def test_row_limits_come_from_the_configuration():
    assert crossings.row_limits(crossings.CONFIG) == {"bandwidth_mhz": (3, 5), "phase_margin_deg": (55, None)}


def test_row_limits_of_a_missing_row_fail():
    with pytest.raises(crossings.CrossingsError):
        crossings.row_limits(crossings.CONFIG, {"bandwidth_mhz": "no_such_row"})
