# ------------------------------------------------------------------------------
# test_tuning_table.py : table of the long tuning steps
# ------------------------------------------------------------------------------

import pytest

import tuning_table

FIGURES = {
    "kp_surface_mhz_per_v": 106.6, "kp_pair_fast_mhz_per_v": 64.2, "kp_pair_settled_mhz_per_v": 133.2,
    "kp_pair_tau_ns": 160.0, "kp_long_fast_mhz_per_v": 63.1, "kp_long_settled_mhz_per_v": 112.3,
    "kp_long_tau_ns": 145.0, "kp_long_at_3ns_mhz_per_v": 63.0, "kp_long_at_490ns_mhz_per_v": 111.0,
    "ki_surface_mhz_per_v": 98.0, "ki_pair_fast_mhz_per_v": 59.4, "ki_pair_settled_mhz_per_v": 126.7,
    "ki_pair_tau_ns": 121.0, "ki_long_fast_mhz_per_v": 58.0, "ki_long_settled_mhz_per_v": 101.0,
    "ki_long_tau_ns": 130.0, "pair_cpu_s": 70.0, "long_cpu_s": 2800.0, "cpu_s": 3000.0,
}


def write(root, corner, figures, extra=""):
    path = root / "spec" / "tuning_steps" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("# ngspice vp_up: ok in 20 s\n" + "\n".join(f"{name} = {value}" for name, value in figures.items())
                    + "\n" + extra)


def test_rows_hold_each_source_in_its_column(tmp_path):
    write(tmp_path, "tt", FIGURES)
    text = tuning_table.table(tmp_path, "make tuning_steps on commit abc1234")
    assert "make tuning_steps on commit abc1234" in text
    assert "| tt | vp | 64.2 | 63.1 | 133.2 | 106.6 | 112.3 | 160 | 145 |" in text
    assert "| tt | vint | 59.4 | 58.0 | 126.7 | 98.0 | 101.0 | 121 | 130 |" in text
    assert "| tt | vp | 63.0 | no value | no value | no value | 111.0 |" in text
    assert "| ss_cold | vp | not run |" in text


def test_a_run_that_stopped_is_a_failed_row(tmp_path):
    write(tmp_path, "tt", {name: value for name, value in FIGURES.items() if not name.startswith("ki_long")})
    text = tuning_table.table(tmp_path)
    assert "| tt | vint | failed, no ki_long_fast_mhz_per_v |" in text
    assert "| tt | vp | 64.2 |" in text


def test_a_garbled_figure_is_not_read(tmp_path):
    write(tmp_path, "tt", {name: value for name, value in FIGURES.items() if name != "kp_pair_tau_ns"},
          extra="kp_pair_tau_ns = 16x0\n")
    assert "| tt | vp | failed, no kp_pair_tau_ns |" in tuning_table.table(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(tuning_table.TableError):
        tuning_table.table(tmp_path)
    with pytest.raises(tuning_table.TableError):
        tuning_table.table(tmp_path / "missing")
