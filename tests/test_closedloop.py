# ------------------------------------------------------------------------------
# test_closedloop.py : settling test, step runs and static error
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench import closedloop, oscillator, spice
from pllbench.measure import MeasureError

SURFACE = {"f_fit": 4.01e9, "k_p": 60e6, "k_i": 150e6, "k_ii": -40e6, "k_pi": 0.0, "k_pp": 0.0}


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def pulse_corners(edges, high, width, rise=20e-12):
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - rise / 2, 0.0), (edge + rise / 2, high),
                    (edge + width - rise / 2, high), (edge + width + rise / 2, 0.0)]
    return corners


def loop_data(ref, errors, vdd=1.8, vp=None, current=None):
    """ref and fb rising at the given times, with vp and the pump current on the same grid."""
    fb = np.asarray(ref) + np.asarray(errors)
    stop = ref[-1] + closedloop.PERIOD
    waves = {"v(ref)": pulse_corners(ref, vdd, closedloop.PERIOD / 2),
             "v(fb)": pulse_corners(fb, closedloop.FB_LEVEL, 2e-9)}
    grid = np.unique(np.concatenate([[time for time, _ in corners] for corners in waves.values()]
                                    + [np.linspace(0, stop, 4001)]))
    data = {"time": grid}
    for name, corners in waves.items():
        times, values = zip(*corners)
        data[name] = np.interp(grid, times, values)
    data["v(vp)"] = np.full_like(grid, 0.9) if vp is None else vp(grid)
    data["i(vsense_i)"] = np.zeros_like(grid) if current is None else current(grid)
    return data


# ------------------------------------------------------------------------------
# Settling test
# ------------------------------------------------------------------------------

def test_settle_test_known_answer():
    errors = [10e-12] * 16 + [11.5e-12] * 16
    done, change = closedloop.settle_test(errors)
    assert done
    assert change == pytest.approx(1.5e-12, abs=1e-18)
    done, change = closedloop.settle_test([10e-12] * 16 + [13e-12] * 16)
    assert not done
    assert change == pytest.approx(3e-12, abs=1e-18)


def test_settle_test_sign_and_order():
    rising = [0.0] * 16 + [-3e-12] * 16
    falling = [-3e-12] * 16 + [0.0] * 16
    assert closedloop.settle_test(rising)[1] == pytest.approx(-3e-12, abs=1e-18)
    assert closedloop.settle_test(falling)[1] == pytest.approx(3e-12, abs=1e-18)


def test_settle_test_uses_only_the_last_windows():
    errors = [1e-9] * 40 + [5e-12] * 32
    assert closedloop.settle_test(errors)[0]


def test_settle_test_short_or_garbled_fails():
    with pytest.raises(MeasureError):
        closedloop.settle_test([0.0] * 31)
    with pytest.raises(MeasureError):
        closedloop.settle_test([0.0] * 31 + [np.nan])


def test_settle_schedule_adds_up_to_the_cap():
    assert closedloop.settle_schedule(200, 100, 400) == [200, 100, 100]
    assert closedloop.settle_schedule(200, 150, 400) == [200, 150, 50]
    assert closedloop.settle_schedule(48, 96, 400) == [48, 96, 96, 96, 64]
    assert closedloop.settle_schedule(400, 100, 400) == [400]
    # a last run too short for the test joins the one before
    assert closedloop.settle_schedule(48, 96, 160) == [48, 112]
    for first, more in ((500, 100), (20, 100), (48, 20)):
        with pytest.raises(ValueError):
            closedloop.settle_schedule(first, more, 400)


# ------------------------------------------------------------------------------
# Step runs
# ------------------------------------------------------------------------------

def test_step_edges_phase_and_frequency():
    phase = closedloop.step_edges("phase", 3)
    lead = closedloop.FIRST_EDGE + (closedloop.STEP_LEAD - 1) * closedloop.PERIOD
    assert phase[closedloop.STEP_LEAD - 1] == pytest.approx(lead)
    assert phase[closedloop.STEP_LEAD] - lead == pytest.approx(closedloop.PERIOD + 0.2e-9)
    frequency = closedloop.step_edges("frequency", 3)
    assert np.diff(frequency[closedloop.STEP_LEAD - 1:]) == pytest.approx([closedloop.PERIOD / 1.005] * 3)
    with pytest.raises(ValueError):
        closedloop.step_edges("amplitude", 3)


def test_step_response_known_answer():
    count = closedloop.STEP_CYCLES + 6
    ref = closedloop.FIRST_EDGE + np.arange(count) * closedloop.PERIOD
    step_time = ref[4]
    errors = np.where(np.arange(count) < 4, 5e-12, -200e-12 * 0.9 ** (np.arange(count) - 4))

    def vp(time):
        return 0.9 + np.where(time >= step_time, -0.12 * np.exp(-(time - step_time) / 50e-9), 0.0)

    data = loop_data(ref, errors, vp=vp)
    found, swing = closedloop.step_response(data, 1.8, step_time)
    assert found.size == closedloop.STEP_CYCLES
    assert found[0] == pytest.approx(-200e-12, abs=0.5e-12)
    assert found[1] == pytest.approx(-180e-12, abs=0.5e-12)
    assert swing == pytest.approx(0.12, abs=2e-3)


def test_step_response_too_short_fails():
    ref = closedloop.FIRST_EDGE + np.arange(20) * closedloop.PERIOD
    data = loop_data(ref, np.zeros(20))
    with pytest.raises(MeasureError):
        closedloop.step_response(data, 1.8, ref[4])


# ------------------------------------------------------------------------------
# Static error
# ------------------------------------------------------------------------------

def test_zero_charge_error_known_answer():
    # 0.5 fC a ps, zero at -12 ps
    errors = np.array([10e-12, 9e-12, -30e-12, -31e-12])
    charges = 0.5e-15 / 1e-12 * (errors + 12e-12)
    assert closedloop.zero_charge_error(errors, charges) == pytest.approx(-12e-12, abs=1e-15)
    assert closedloop.zero_charge_error(errors[::-1], charges[::-1]) == pytest.approx(-12e-12, abs=1e-15)


def test_zero_charge_error_sign_and_garbage():
    errors = np.array([10e-12, -30e-12])
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors, -0.5e-3 * (errors + 12e-12))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors, np.array([1e-15, np.nan]))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(np.array([1e-12, 1e-12]), np.array([1e-15, 2e-15]))
    with pytest.raises(MeasureError):
        closedloop.zero_charge_error(errors[:1], np.array([1e-15]))


def test_cycle_charges_known_answer():
    time = np.linspace(0, 40e-9, 40001)
    edges = np.array([4e-9, 12e-9, 20e-9])
    # 100 uA for 100 ps after each edge, so 10 fC a cycle
    current = np.where(((time - 4e-9) % 8e-9) < 100e-12, 100e-6, 0.0)
    charges = closedloop.cycle_charges(time, current, edges)
    assert charges == pytest.approx([10e-15, 10e-15], rel=2e-2)


def test_static_error_from_a_synthetic_sweep():
    first, used = closedloop.SWEEP_FIRST, 2 * closedloop.SWEEP_FIRST
    ref = np.array(closedloop.sweep_edges(used)) + closedloop.EDGE / 2
    errors = np.where(np.arange(used) < first, 10e-12, -30e-12)
    # each cycle's charge follows its error at 0.5 fC a ps, zero at -14 ps
    width = 1e-9

    def current(time):
        found = np.zeros_like(time)
        for edge, error in zip(ref, errors):
            found += np.where((time >= edge) & (time < edge + width), 0.5e-15 / 1e-12 * (error + 14e-12) / width, 0.0)
        return found

    data = loop_data(ref, errors, current=current)
    assert closedloop.static_error(data, 1.8) == pytest.approx(-14e-12, abs=0.3e-12)


def test_centred_surface_meets_the_target():
    for vint in (0.5, 0.85, 1.2):
        moved = closedloop.centred(SURFACE, vint)
        assert oscillator.surface(moved, vint, oscillator.V_P0) == pytest.approx(oscillator.TARGET, abs=1.0)


# ------------------------------------------------------------------------------
# Lock points in one deck
# ------------------------------------------------------------------------------

VCO_PORTS = "vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n ct_g ct_d"
TANK_PORTS = "d_p d_n g_p g_n ct_d ct_g vss"


def fake_corner(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "netlist.spice").write_text(f".subckt vco {VCO_PORTS}\n.ends\n.subckt tank {TANK_PORTS}\n.ends\n")
    return spice.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                         "SIGNOFF_HEADER": str(folder / "header.spice"),
                         "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
                         "SIGNOFF_DIR": str(folder)})


def test_sweep_lines_move_the_point_by_alterparam(tmp_path):
    setup = closedloop.Setup(SURFACE, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    points = [(0.5, 4.02e9, "a.txt"), (0.85, 4.01e9, "b.txt"), (1.2, 3.99e9, "c.txt")]
    lines = closedloop.sweep_lines(fake_corner(tmp_path), setup, points)
    assert lines[0] == ".param lock_vint=0.500000 lock_fit=4.020000e+09"
    assert ".ic v(vint)={lock_vint}" in lines
    assert not any("v(out_i)=" in line for line in lines)
    assert lines[lines.index(".option method=trap trtol=1") + 1] == ".option trtol=7"
    assert ".option itl2=500" in lines and ".option itl2=5000" not in lines
    model = next(line for line in lines if line.startswith(".model oscfit"))
    assert "f_fit={lock_fit}" in model and "k_p=6.000000e+07" in model
    assert lines.count("run") == 3 and lines.count("reset") == 2
    assert lines.index("alterparam lock_vint=0.850000") < lines.index("alterparam lock_fit=4.010000e+09")
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["a.txt", "b.txt", "c.txt"]
    for mark in closedloop.LOCK_MARKS:
        assert lines.count(f"print {mark}") == 3
    retry = closedloop.sweep_lines(fake_corner(tmp_path), setup, points[2:], options=closedloop.RETRY_OPTIONS)
    assert ".option itl2=5000" in retry and ".option itl2=500" not in retry
    assert "alterparam" not in " ".join(retry)
    assert retry[0] == ".param lock_vint=1.200000 lock_fit=3.990000e+09"
    with pytest.raises(ValueError):
        closedloop.sweep_lines(fake_corner(tmp_path), setup, [])


def test_loop_lines_keep_numbers_without_expressions(tmp_path):
    setup = closedloop.Setup(SURFACE, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    lines = closedloop.loop_lines(fake_corner(tmp_path), setup, 23.5, "dc 0", vint=0.85)
    # vint alone carries the .ic, never out_i beside the sense source
    assert ".ic v(vint)=0.850000" in lines
    assert not any("out_i)=" in line for line in lines)
    assert "f_fit=4.010000e+09" in next(line for line in lines if line.startswith(".model oscfit"))


def marks_log(rows):
    text = []
    for index, row in enumerate(rows):
        text.append(f"lock_point {index} vint 0.5")
        text += [f"{mark} = {value:.10e}" for mark, value in zip(closedloop.LOCK_MARKS, row)]
    return "\n".join(text) + "\n"


def test_lock_marks_read_every_run():
    rows = [(-1.25e-3, 2.5e-3), (-1.25e-3, 2.5e-3), (-1.25e-3, 2.5e-3)]
    found = closedloop.lock_marks(marks_log(rows), 3)
    assert found.shape == (3, 2)
    assert found[2, 0] == pytest.approx(-1.25e-3) and found[1, 1] == pytest.approx(2.5e-3)
    assert closedloop.same_draw(found) == 0.0


def test_lock_marks_missing_or_garbled_fail():
    rows = [(-1.25e-3, 2.5e-3)] * 3
    with pytest.raises(MeasureError):
        closedloop.lock_marks(marks_log(rows[:2]), 3)
    with pytest.raises(MeasureError):
        closedloop.lock_marks(marks_log(rows).replace("2.5000000000e-03", "nan", 1), 3)
    with pytest.raises(MeasureError):
        closedloop.lock_marks("", 3)


def test_same_draw_catches_a_new_draw_at_any_point():
    same = [(-1.25e-3, 2.5e-3)] * 3
    assert closedloop.same_draw(same) == 0.0
    for moved in (0, 1, 2):
        rows = [list(row) for row in same]
        rows[moved][1] += 1e-6
        with pytest.raises(MeasureError):
            closedloop.same_draw(rows)
    with pytest.raises(MeasureError):
        closedloop.same_draw([(np.nan, 0.0)])


def test_setup_rejects_missing_loads():
    loads = {"c_vp": 150e-15, "c_vint": 380e-15}
    assert closedloop.Setup(SURFACE, loads, 4.8e-3).rail_current == pytest.approx(4.8e-3)
    with pytest.raises(MeasureError):
        closedloop.Setup(SURFACE, dict(loads, c_vp=0.0), 4.8e-3)
    with pytest.raises(MeasureError):
        closedloop.Setup(SURFACE, loads, -1e-3)
    with pytest.raises(KeyError):
        closedloop.Setup(SURFACE, {"c_vp": 150e-15}, 4.8e-3)


def test_check_start_catches_a_missed_initial_condition():
    data = {"v(vint)": np.array([0.85, 0.84]), "v(vp)": np.array([0.88, 0.90]), "time": np.array([0.0, 1e-9])}
    assert closedloop.check_start(data, 0.85) == pytest.approx(0.85)
    near = {"v(vint)": np.array([0.8515]), "v(vp)": np.array([0.9])}
    assert closedloop.check_start(near, 0.85) == pytest.approx(0.8515)
    with pytest.raises(MeasureError):
        closedloop.check_start({"v(vint)": np.array([0.4414]), "v(vp)": np.array([0.9])}, 0.85)
    with pytest.raises(MeasureError):
        closedloop.check_start({"v(vint)": np.array([0.85]), "v(vp)": np.array([0.9])}, 0.5)
    with pytest.raises(MeasureError):
        closedloop.check_start({"v(vint)": np.array([np.nan]), "v(vp)": np.array([0.9])}, 0.85)


def test_check_start_catches_the_bias_low_state():
    for vp in (0.84, 0.99):
        assert closedloop.check_start({"v(vint)": np.array([0.5]), "v(vp)": np.array([vp])}, 0.5) == pytest.approx(0.5)
    for vp in (0.457, 0.476, 1.2, np.nan):
        with pytest.raises(MeasureError):
            closedloop.check_start({"v(vint)": np.array([0.5]), "v(vp)": np.array([vp, 0.9])}, 0.5)
    with pytest.raises(KeyError):
        closedloop.check_start({"v(vint)": np.array([0.5])}, 0.5)


# ------------------------------------------------------------------------------
# Operating-point guesses
# ------------------------------------------------------------------------------

def solution_log(rows):
    """An ngspice log with one initial transient solution table per {node: voltage} row."""
    text = ["Note: Transient op started", "Note: Transient op finished successfully"]
    for row in rows:
        text += ["", "Initial Transient Solution", "--------------------------", "",
                 "Node                                   Voltage",
                 "----                                   -------"]
        text += [f"{name:<30s}{value:>18}" for name, value in row.items()]
        text += ["", "", "No. of Data Rows : 3"]
    return "\n".join(text) + "\n"


GUESS = {"vdd": 1.8, "en": 1.8, "xbias.vbp": 1.03577, "vref": 0.844434, "vp": 0.844435,
         "pump_i": 0.5, "out_i": 0.5, "vint": 0.5, "vguess#branch": -1.2e-12, "vdd#branch": -0.0066}


def test_operating_points_read_every_table():
    rows = [GUESS, dict(GUESS, vint=0.85, pump_i=0.85), dict(GUESS, vint=1.2, vref=0.9)]
    found = closedloop.operating_points(solution_log(rows), 3)
    assert [point["vint"] for point in found] == [0.5, 0.85, 1.2]
    assert found[2]["vref"] == pytest.approx(0.9) and found[0]["vref"] == pytest.approx(0.844434)
    assert found[0]["vguess#branch"] == pytest.approx(-1.2e-12)
    assert closedloop.guess_nodes(found, 3) == ["xbias.vbp", "vref", "vp", "pump_i", "out_i"]


def test_operating_points_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        closedloop.operating_points(solution_log([GUESS, GUESS]), 3)
    with pytest.raises(MeasureError):
        closedloop.operating_points("", 1)
    with pytest.raises(MeasureError):
        closedloop.operating_points(solution_log([GUESS]).replace("0.844434", "0.84x", 1), 1)
    with pytest.raises(MeasureError):
        closedloop.operating_points(solution_log([GUESS]).replace("0.844434", "nan", 1), 1)
    with pytest.raises(MeasureError):
        closedloop.operating_points(solution_log([{}]), 1)
    with pytest.raises(MeasureError):
        closedloop.guess_nodes([GUESS, {"vdd": 1.8, "vref": 0.84}], 2)
    with pytest.raises(MeasureError):
        closedloop.guess_nodes([GUESS], 2)


def test_guess_deck_holds_vint_by_a_source(tmp_path):
    setup = closedloop.Setup(SURFACE, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    points = [(0.5, 4.02e9, "a.txt"), (1.2, 3.99e9, "c.txt")]
    lines = closedloop.guess_lines(fake_corner(tmp_path), setup, points)
    assert "vguess vint 0 {lock_vint}" in lines
    assert not any(line.startswith(".ic") or line.startswith(".nodeset") for line in lines)
    assert lines.count(f"optran {closedloop.GUESS_OPTRAN}") == 2 and lines.count("run") == 2
    assert lines.index("alterparam lock_vint=1.200000") < lines.index("reset") < lines.index("echo guess_point 1 vint 1.200000")
    assert not any(line.startswith("wrdata") for line in lines)


def test_sweep_lines_set_each_point_from_its_guess(tmp_path):
    setup = closedloop.Setup(SURFACE, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    points = [(0.5, 4.02e9, "a.txt"), (1.2, 3.99e9, "c.txt")]
    guesses = [dict(GUESS, vint=0.5, pump_i=0.49), dict(GUESS, vint=1.2, pump_i=1.21)]
    lines = closedloop.sweep_lines(fake_corner(tmp_path), setup, points, guesses=guesses)
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert "v(pump_i)={guess_3}" in nodesets and "v(xbias.vbp)={guess_0}" in nodesets
    for fixed in closedloop.GUESS_FIXED:
        assert f"v({fixed})=" not in nodesets
    assert "#" not in nodesets
    assert "guess_3=4.900000e-01" in " ".join(line for line in lines if line.startswith(".param"))
    assert lines.index("alterparam guess_3=1.210000e+00") < lines.index("reset")
    assert ".ic v(vint)={lock_vint}" in lines
    plain = closedloop.sweep_lines(fake_corner(tmp_path), setup, points)
    assert not any(line.startswith(".nodeset") or "guess_" in line for line in plain)
    with pytest.raises(MeasureError):
        closedloop.sweep_lines(fake_corner(tmp_path), setup, points, guesses=guesses[:1])


def test_step_runs_take_the_loop_ceiling(monkeypatch, tmp_path):
    seen = []

    class Stop(Exception):
        pass

    def capture(corner, folder, name, title, circuit, control, vint):
        seen.append(next(line for line in control if line.startswith(".tran")))
        raise Stop

    monkeypatch.setattr(closedloop, "from_lock", capture)
    setup = closedloop.Setup(SURFACE, {"c_vp": 150e-15, "c_vint": 380e-15}, 4.8e-3)
    for kind in ("phase", "frequency"):
        with pytest.raises(Stop):
            closedloop.step_run(fake_corner(tmp_path), tmp_path, setup, kind, 0.85, -2e-12)
    assert [float(line.split()[4]) for line in seen] == [40e-12] * 2
