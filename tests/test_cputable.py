# ------------------------------------------------------------------------------
# test_cputable.py : CPU table of a sign-off run
# ------------------------------------------------------------------------------

import pytest

import cputable


def write_log(folder, bench, place, text):
    path = folder / "spec" / bench / place / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_samples_add_up_under_their_corner(tmp_path):
    write_log(tmp_path, "spe", "tt_sample_1", "error_ps = 3\ncpu_s = 40.0\n")
    write_log(tmp_path, "spe", "tt_sample_2", "cpu_s = 25.5\n")
    write_log(tmp_path, "osc", "ss", "# ngspice x: ok, cpu 9.0 s\ncpu_s = 1200\n")
    found = cputable.collect(tmp_path)
    assert found[("spe", "tt")] == (65.5, 2, 0)
    assert found[("osc", "ss")] == (1200.0, 1, 0)


def test_table_rows_columns_and_totals(tmp_path):
    write_log(tmp_path, "osc", "ss", "cpu_s = 300\n")
    write_log(tmp_path, "osc", "tt", "cpu_s = 100\n")
    write_log(tmp_path, "loop", "tt", "cpu_s = 20\n")
    text = cputable.table(tmp_path, run="the test run")
    assert "| Bench | tt | ss | All |" in text
    assert "| osc | 100 | 300 | 400 |" in text
    assert "| loop | 20 |  | 20 |" in text
    assert "| All | 120 | 300 | 420 |" in text


def test_a_log_without_cpu_is_shown_not_zeroed(tmp_path):
    write_log(tmp_path, "relock", "ff", "error_ps = 1\n")
    write_log(tmp_path, "relock", "tt", "cpu_s = 50\n")
    text = cputable.table(tmp_path)
    assert "0, 1 without a figure" in text
    assert "relock at ff" in text


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cputable.CpuTableError):
        cputable.collect(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cputable.CpuTableError):
        cputable.collect(tmp_path)
