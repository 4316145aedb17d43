# ------------------------------------------------------------------------------
# test_cycles.py : table of the small-start cycles
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import cycles

CASE = Path(__file__).resolve().parent / "cases" / "cycles_command.log"


def write(root, corner, text):
    path = root / "cycles" / "spec" / "cycles" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def rows(text, first):
    return [line for line in text.splitlines() if line.startswith(f"| {first} |")]


def test_table_of_a_recorded_log(tmp_path):
    write(tmp_path, "ss_cold", CASE.read_text())
    (tmp_path / "exits").write_text("cycles exit 0\n")
    text = cycles.table(tmp_path, "make cycles on commit 0000000")
    summary, gains, steps = rows(text, "ss_cold")[1:]
    assert summary == ("| ss_cold | +0.068 | 32 | 1 | 30.00 | -0.65 | -0.29 | 2.37 | 3 | yes | 4123 |")
    assert gains == "| ss_cold | 94.70 | 88.21 | 1244 | 1.085 | 1.42 | 3.244 | 3.498 | 65.50 | 63.87 |"
    assert steps == "| ss_cold | 52.40 | -21.60 | 2.310 | -1.120 | 1391 and 1402 |"
    assert rows(text, "0") == ["| 0 | +30.00 | +30.00 |"]
    assert rows(text, "19") == ["| 19 | -0.55 | -0.27 |"]
    assert "- cycles exit 0" in text
    assert "make cycles on commit 0000000" in text


def test_cycle_values_known_answer():
    values = cycles.cycle_values(CASE.read_text())
    assert len(values) == 20
    assert values[3] == (15.16, 14.45)


def test_verdict_either_side_of_the_limit():
    assert cycles.verdict({"small_start_error_pct": 9.99}) == "yes"
    assert cycles.verdict({"small_start_error_pct": 10.01}) == "no"
    assert cycles.verdict({}) == "no value"


@pytest.mark.parametrize("old, new", [
    ("small start cycle 7: half difference +4.40 ps", "small start cycle 7: half difference +4.4O ps"),
    ("small start cycle 7: half difference +4.40 ps, model +4.30 ps", "small start cycle 7: half difference +4.40 ps"),
    ("small start cycle 7:", "small start cycle 6:"),
])
def test_garbled_cycle_lines_fail(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(cycles.CyclesError):
        cycles.cycle_values(text.replace(old, new))


def test_a_missing_cycle_fails(tmp_path):
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True)
                   if not line.startswith("small start cycle 12:"))
    with pytest.raises(cycles.CyclesError):
        cycles.cycle_values(text)
    # the last cycle missing leaves no gap, so the count that the bench printed must catch it
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True)
                   if not line.startswith("small start cycle 19:"))
    write(tmp_path, "ss", text)
    with pytest.raises(cycles.CyclesError):
        cycles.table(tmp_path)


def test_a_failed_corner_is_recorded(tmp_path):
    write(tmp_path, "ss", CASE.read_text())
    write(tmp_path, "ff", "band_code = 15\nMeasureError: the ten cycles began +6.100 MHz off\n")
    (tmp_path / "cycles" / "spec" / "cycles" / "ss_cold").mkdir()
    (tmp_path / "exits").write_text("cycles exit 1\n")
    text = cycles.table(tmp_path)
    assert [line.split(" | ")[0] for line in text.splitlines() if line.startswith("| ss")][:2] == ["| ss", "| ss_cold"]
    assert rows(text, "ff")[1].count("no value") == 10
    assert rows(text, "ss_cold")[1].count("no value") == 10
    assert rows(text, "ff")[2].count("no value") == 9
    assert rows(text, "ff")[3].count("no value") == 5
    assert "- cycles exit 1" in text


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(cycles.CyclesError):
        cycles.table(tmp_path / "none")
