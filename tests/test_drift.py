# ------------------------------------------------------------------------------
# test_drift.py : calibration at one temperature end, run at the other
# ------------------------------------------------------------------------------

import pytest

import drift


def line_log(shift_hz=0.0, codes=range(0, 21), slope=150e6):
    """Tuning lines 14 MHz a code apart, code 10 at 4.0 GHz at vmid, moved by shift_hz."""
    rows = []
    for code in codes:
        for vint in (0.50, 0.85, 1.20):
            value = 4.0e9 + (10 - code) * 14e6 + slope * (vint - 0.85) + shift_hz
            rows.append(f"code_{code}_f{round(vint * 100):03d}_ghz = {value / 1e9:.6f}")
    return "search_code = 10\n# ngspice osc_10_0: ok in 9 s\n" + "\n".join(rows) + "\n"


def write(root, corner, text):
    path = root / "drift_osc" / "spec" / "drift_osc" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_a_straight_line_meets_its_target_in_the_middle():
    lines = drift.lines_of(line_log())
    vint, margin = drift.run_at(lines, 10)
    assert vint == pytest.approx(0.85, abs=1e-6)
    # 150 MHz/V over 0.35 V each side
    assert margin == pytest.approx(52.5e6, rel=1e-4)


def test_a_line_that_drifted_past_the_window_is_outside():
    lines = drift.lines_of(line_log(shift_hz=-80e6))
    vint, margin = drift.run_at(lines, 10)
    assert vint is None
    assert margin == pytest.approx(-27.5e6, rel=1e-4)
    # a drift of -30 MHz still fits, at vint 0.85 + 30 / 150
    vint, margin = drift.run_at(drift.lines_of(line_log(shift_hz=-30e6)), 10)
    assert vint == pytest.approx(1.05, abs=1e-4)
    assert margin == pytest.approx(22.5e6, rel=1e-4)


def test_a_margin_under_one_count_is_not_inside():
    assert drift.inside(4.0e6) and not drift.inside(3.8e6)
    assert not drift.inside(-4.0e6)
    # 2 MHz short of one count at the hot end: the table says no
    lines = drift.lines_of(line_log(shift_hz=-(52.5e6 - 2e6)))
    assert drift.run_at(lines, 10)[1] == pytest.approx(2e6, rel=1e-3)


def test_codes_within_the_count_resolution_are_all_candidates():
    # code 10 sits 3 MHz above 4.0 GHz and code 11 11 MHz below, 8 MHz further: code 10 alone
    lines = drift.lines_of(line_log(shift_hz=3e6))
    assert drift.calibrated(lines) == [10]
    # 7 MHz above and 7 MHz below: both kept
    lines = drift.lines_of(line_log(shift_hz=7e6))
    assert drift.calibrated(lines) == [10, 11]


@pytest.mark.parametrize("cold_shift, hot_shift", [(7e6, -40e6), (-7e6, 40e6)])
def test_the_worse_candidate_is_kept_in_either_order(tmp_path, cold_shift, hot_shift):
    write(tmp_path, "tt_cold", line_log(shift_hz=cold_shift))
    write(tmp_path, "tt_hot", line_log(shift_hz=hot_shift))
    runs = {"tt_cold": drift.read(tmp_path, "tt_cold"), "tt_hot": drift.read(tmp_path, "tt_hot")}
    found = {(case[1], case[2]): case for case in drift.cases(runs) if case[0] == "tt"}
    process, first, second, code, vint, margin = found[("tt_cold", "tt_hot")]
    # each of the two candidates in turn has the smaller margin at the hot end
    margins = {each: drift.run_at(runs["tt_hot"], each)[1] for each in drift.calibrated(runs["tt_cold"])}
    assert len(margins) == 2 and margins[code] == min(margins.values()) < max(margins.values())


def test_garbled_missing_and_empty_logs_fail():
    with pytest.raises(drift.DriftError):
        drift.lines_of("code_3_f050_ghz = 3.9x\n")
    with pytest.raises(drift.DriftError):
        drift.lines_of("code_3_f050_ghz = 3.9\ncode_3_f120_ghz = 4.0\n")
    with pytest.raises(drift.DriftError):
        drift.lines_of("no lines here\n")
    falling = drift.lines_of("code_3_f050_ghz = 4.1\ncode_3_f085_ghz = 4.0\ncode_3_f120_ghz = 3.9\n")
    with pytest.raises(drift.DriftError):
        drift.run_at(falling, 3)


def test_a_code_not_run_at_the_other_end_fails():
    lines = drift.lines_of(line_log(codes=range(0, 8)))
    with pytest.raises(drift.DriftError):
        drift.run_at(lines, 10)


def test_table_marks_a_missing_run(tmp_path):
    write(tmp_path, "tt_cold", line_log())
    write(tmp_path, "tt_hot", line_log(shift_hz=-20e6))
    text = drift.table(tmp_path, run="a test")
    assert "| tt | tt_cold | tt_hot | 10 | 0.983 | 32.5 | yes |" in text
    assert "| ss | ss_cold | ss | no value | no value | no value | not run |" in text
    write(tmp_path, "ff", line_log())
    write(tmp_path, "ff_hot", line_log(shift_hz=-50e6))
    assert "| ff | ff | ff_hot | 10 | 1.183 | 2.5 | no |" in drift.table(tmp_path, run="a test")
    assert "The exit codes of the runs were not recorded." in text
    with pytest.raises(drift.DriftError):
        drift.table(tmp_path / "nothing")
