# ------------------------------------------------------------------------------
# test_loop_helpers.py : tuning fit, start phase and averaging
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench import closedloop, loopmodel, measure, oscillator, tencycles
from pllbench.measure import MeasureError

SURFACE = {"f_fit": 4.01e9, "k_p": 60e6, "k_i": 150e6, "k_ii": -40e6, "k_pi": 5e6, "k_pp": 1e6}


def test_fit_recovers_a_known_surface():
    points = [(vint, vp) for vint in oscillator.FIT_VINT for vp in oscillator.FIT_VP]
    frequencies = [oscillator.surface(SURFACE, vint, vp) for vint, vp in points]
    found, residual = oscillator.fit(points, frequencies)
    for name, value in SURFACE.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1.0)
    assert residual < 1.0


@pytest.mark.parametrize("vint, vp", [(0.62, 0.90), (1.05, 0.84)])
def test_tuning_about_the_lock_point_is_the_surface(vint, vp):
    tuning = loopmodel.tuning_at(SURFACE, vint, vp)
    f0 = oscillator.surface(SURFACE, vint, vp)
    for u, v in ((0.2, 0.0), (-0.3, 0.1), (0.05, -0.15)):
        assert tuning.frequency(f0, v, u) == pytest.approx(oscillator.surface(SURFACE, vint + u, vp + v), abs=1.0)
    # Ki falls as vint rises on this surface (k_ii < 0), so the lower point has the steeper Ki
    assert tuning.ki_hz_per_v == pytest.approx(150e6 - 80e6 * (vint - 0.85) + 5e6 * (vp - 0.90))


def test_fit_needs_both_inputs():
    points = [(vint, 0.9) for vint in np.linspace(0.5, 1.2, 8)]
    with pytest.raises(MeasureError):
        oscillator.fit(points, [4e9] * len(points))
    with pytest.raises(MeasureError):
        oscillator.fit(points[:3], [4e9] * 3)


def fake_sweep(runs):
    """A sweep that answers from SURFACE and keeps the points it was asked to run."""
    def sweep(corner, folder, codes, points, loaded=True, probed=()):
        runs.extend(points)
        return {codes[0]: [oscillator.surface(SURFACE, vint, vp) for vint, vp in points]}, {}, []
    return sweep


def test_fit_takes_a_known_centre_and_runs_the_other_eight(monkeypatch):
    runs = []
    monkeypatch.setattr(oscillator, "sweep", fake_sweep(runs))
    centre = oscillator.surface(SURFACE, oscillator.V_I0, oscillator.V_P0)
    code, found, residual = loopmodel.fit_oscillator(None, None, code=12, centre=centre)
    assert code == 12 and len(runs) == 8
    assert (oscillator.V_I0, oscillator.V_P0) not in runs
    assert found["k_i"] == pytest.approx(SURFACE["k_i"], rel=1e-6)
    assert residual < 1.0

    # a centre 20 MHz off must show in the fit, not be dropped
    _, moved, residual = loopmodel.fit_oscillator(None, None, code=12, centre=centre + 20e6)
    assert residual > 5e6
    assert moved["f_fit"] > found["f_fit"] + 5e6


def test_fit_runs_the_centre_when_none_is_known(monkeypatch):
    runs = []
    monkeypatch.setattr(oscillator, "sweep", fake_sweep(runs))
    loopmodel.fit_oscillator(None, None, code=12)
    assert len(runs) == 9 and (oscillator.V_I0, oscillator.V_P0) in runs


@pytest.mark.parametrize("centre", [float("nan"), 0.0, -4e9])
def test_fit_rejects_a_garbled_centre(monkeypatch, centre):
    monkeypatch.setattr(oscillator, "sweep", fake_sweep([]))
    with pytest.raises(MeasureError):
        loopmodel.fit_oscillator(None, None, code=12, centre=centre)


def test_solve_vint_meets_the_target():
    vint = oscillator.solve_vint(SURFACE, 0.9)
    assert oscillator.surface(SURFACE, vint, 0.9) == pytest.approx(4.0e9, abs=1e3)
    # 10 MHz low at vmid with 150 MHz/V falls about 67 mV below vmid
    assert vint == pytest.approx(0.85 - 0.0671, abs=2e-3)


def test_solve_vint_outside_the_window_fails():
    with pytest.raises(MeasureError):
        oscillator.solve_vint(dict(SURFACE, f_fit=4.5e9), 0.9)


def test_band_bits_msb_first():
    assert oscillator.bands(1) == [0, 0, 0, 0, 0, 1]
    assert oscillator.bands(32) == [1, 0, 0, 0, 0, 0]
    assert oscillator.bands(45) == [1, 0, 1, 1, 0, 1]


def test_settle_start_puts_fb_one_ns_late():
    cycles = closedloop.settle_start()
    # first rising fb edge where f0 t + start reaches a whole number of ratios
    first = (closedloop.RATIO - cycles) / oscillator.TARGET
    assert first - closedloop.FIRST_EDGE == pytest.approx(closedloop.START_ERROR, abs=1e-15)


def test_start_cycles_place_the_first_fb_edge():
    for first in (closedloop.FIRST_EDGE + closedloop.EDGE / 2, closedloop.FIRST_EDGE + 1e-9):
        cycles = closedloop.start_cycles(first)
        # first rising fb edge where f0 t + start reaches a whole number of ratios
        assert (closedloop.RATIO - cycles) / oscillator.TARGET == pytest.approx(first, abs=1e-15)


def pwl_corners(text):
    values = [float(word) for word in text[4:-1].split()]
    return values[0::2], values[1::2]


def test_reference_pwl_stops_after_the_last_rising_edge():
    edges = [2e-9, 10e-9]
    times, levels = pwl_corners(closedloop.reference_pwl(edges, 10.5e-9, high="1.8"))
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(10.5e-9)
    assert levels[-1] == 1.8
    # the first pulse keeps its falling edge, the last one is cut at the stop
    assert levels.count(0.0) == 4
    low = closedloop.reference_pwl(edges, 1.5e-9, high="1.8")
    assert pwl_corners(low)[1] == [0.0, 0.0]


def test_reference_pwl_refuses_a_stop_inside_an_edge():
    with pytest.raises(ValueError):
        closedloop.reference_pwl([2e-9, 10e-9], 10e-9 + closedloop.EDGE / 2, high="1.8")
    with pytest.raises(ValueError):
        closedloop.reference_pwl([2e-9], 2e-9 + closedloop.PERIOD / 2 + closedloop.EDGE / 2, high="1.8")


def test_reference_pwl_edges():
    text = closedloop.reference_pwl([2e-9, 10e-9], 20e-9, high="1.8")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    rising = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level == 1.8 and before == 0]
    assert rising == pytest.approx([2e-9 + closedloop.EDGE, 10e-9 + closedloop.EDGE])


def test_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([2.0, 2.0, 2.0, 2.0])
    assert tencycles.average(time, value) == pytest.approx(2.0)
    ramp = np.array([0.0, 1.0, 1.5, 4.0])
    assert tencycles.average(time, ramp) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        tencycles.average(np.array([1.0]), np.array([1.0]))


# ------------------------------------------------------------------------------
# Settling and ten-cycle figures
# ------------------------------------------------------------------------------

def pulse_corners(crossings, high, width, edge=50e-12):
    """Corners of a pulse train that crosses high/2 rising at the given times."""
    corners = [(0.0, 0.0)]
    for cross in crossings:
        corners += [(cross - edge / 2, 0.0), (cross + edge / 2, high),
                    (cross + width - edge / 2, high), (cross + width + edge / 2, 0.0)]
    return corners


def triangle_corners(crossings, edge=50e-12):
    """Corners of a wave around zero that rises through zero at the given times."""
    corners = [(0.0, -1.0)]
    following = list(crossings[1:]) + [2 * crossings[-1] - crossings[-2]]
    for first, second in zip(crossings, following):
        middle = (first + second) / 2
        corners += [(first - edge / 2, -1.0), (first + edge / 2, 1.0), (middle - edge / 2, 1.0), (middle + edge / 2, -1.0)]
    return corners


def sampled(stop, **waves):
    """Waves given by corners, sampled on the union of their corner times."""
    grid = np.unique(np.concatenate([[time for time, _ in corners] for corners in waves.values()] + [[stop]]))
    data = {"time": grid}
    for name, corners in waves.items():
        times, values = zip(*corners)
        data[name] = np.interp(grid, times, values)
    return data


def settle_data(errors, vdd=1.8, drop=None):
    ref = closedloop.FIRST_EDGE + np.arange(len(errors)) * closedloop.PERIOD
    fb = ref + np.asarray(errors)
    if drop is not None:
        fb = np.delete(fb, drop)
    stop = ref[-1] + closedloop.PERIOD
    return sampled(stop, **{"v(ref)": pulse_corners(ref, vdd, closedloop.PERIOD / 2),
                            "v(fb)": pulse_corners(fb, closedloop.FB_LEVEL, 2e-9)})


def test_settle_figures_known_answer():
    start = list(1e-9 * 0.7 ** np.arange(14))
    tail = [1e-12, 3e-12] * 8
    errors, mean, spread = closedloop.settle_figures(settle_data(start + tail), 1.8)
    assert errors == pytest.approx(start + tail, abs=1e-15)
    assert mean == pytest.approx(2e-12, abs=1e-15)
    assert spread == pytest.approx(2e-12, abs=1e-15)


def test_settle_figures_sign_and_missing_edge():
    early = [-50e-12] * 20
    _, mean, _ = closedloop.settle_figures(settle_data(early), 1.8)
    assert mean == pytest.approx(-50e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        closedloop.settle_figures(settle_data(early, drop=10), 1.8)


def locked(data, vint=0.85, vp=oscillator.V_P0):
    data["v(vint)"] = np.full_like(data["time"], vint)
    data["v(vp)"] = np.full_like(data["time"], vp)
    return data


class FakeRuns:
    """Stands in for run_loop, handing out one table a call and keeping each deck."""

    def __init__(self, tables):
        self.tables = list(tables)
        self.decks = []

    def __call__(self, corner, folder, name, title, lines):
        self.decks.append(lines)
        return self.tables[len(self.decks) - 1]


def test_from_lock_retries_a_run_that_missed_its_start(monkeypatch, tmp_path):
    missed = locked(settle_data([0.0] * 4), vint=0.80)
    runs = FakeRuns([missed, locked(settle_data([0.0] * 4))])
    monkeypatch.setattr(closedloop, "run_loop", runs)
    data = closedloop.from_lock(None, tmp_path, "settle", "run", ["circuit"], ["control"], 0.85)
    assert data["v(vint)"][0] == pytest.approx(0.85)
    assert runs.decks == [["circuit", closedloop.LOCK_OPTIONS, "control"],
                          ["circuit", closedloop.RETRY_OPTIONS, "control"]]


def test_from_lock_fails_when_every_start_is_missed(monkeypatch, tmp_path):
    wrong_vp = locked(settle_data([0.0] * 4), vp=oscillator.V_P0 - 0.4)
    runs = FakeRuns([locked(settle_data([0.0] * 4), vint=0.80), wrong_vp])
    monkeypatch.setattr(closedloop, "run_loop", runs)
    with pytest.raises(MeasureError):
        closedloop.from_lock(None, tmp_path, "settle", "run", ["circuit"], ["control"], 0.85)


def test_settle_starts_each_run_where_the_last_one_ended(monkeypatch, tmp_path):
    counts = closedloop.settle_schedule()
    moving = locked(settle_data([1e-9 * 0.985 ** index for index in range(counts[0])]), vint=0.83)
    resting = [-40e-12] * 16 + [-2e-12] * 16 + [-3e-12] * (counts[1] - 32)
    runs = FakeRuns([moving, locked(settle_data(resting), vint=0.8312)])
    monkeypatch.setattr(closedloop, "run_loop", runs)
    starts = []

    def lines(corner, setup, start, reference, vint=None):
        starts.append((start, vint))
        return ["circuit"]

    monkeypatch.setattr(closedloop, "loop_lines", lines)

    class Corner:
        vdd = 1.8

    data, errors, mean, spread, cycles = closedloop.settle(Corner(), tmp_path, None)
    assert cycles == counts[0] + counts[1]
    assert mean == pytest.approx(-3e-12, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)
    stops = [float(next(line for line in deck if line.startswith(".tran")).split()[2]) for deck in runs.decks]
    assert stops == pytest.approx([closedloop.FIRST_EDGE + count * closedloop.PERIOD for count in counts[:2]])

    # the first run starts from the preset 1 ns late, the second at the first one's end
    tail = np.mean(1e-9 * 0.985 ** np.arange(counts[0] - 16, counts[0]))
    assert starts[0] == (pytest.approx(closedloop.settle_start()), None)
    assert starts[1][0] == pytest.approx(closedloop.start_cycles(closedloop.FIRST_EDGE + closedloop.EDGE / 2 + tail),
                                         abs=1e-6)
    assert starts[1][1] == pytest.approx(0.83)


def test_settle_fails_at_the_cap(monkeypatch, tmp_path):
    counts = closedloop.settle_schedule()
    tables = [locked(settle_data([0.0] * 16 + [5e-12] * 16)) for _ in counts]
    monkeypatch.setattr(closedloop, "run_loop", FakeRuns(tables))
    monkeypatch.setattr(closedloop, "loop_lines", lambda *arguments, **options: ["circuit"])

    class Corner:
        vdd = 1.8

    with pytest.raises(MeasureError):
        closedloop.settle(Corner(), tmp_path, None)


RELEASE = closedloop.FIRST_EDGE + tencycles.RELEASE_EDGE * closedloop.PERIOD


def ten_data(counts, error=100e-12, vdd=1.8, drop=None):
    """Reference edges from FIRST_EDGE, fb edges late by error after release, and
    oscillator edges spread so that each fb interval holds the given count."""
    period = closedloop.PERIOD
    ref = closedloop.FIRST_EDGE + np.arange(len(counts) + 4) * period
    fb = ref[ref > RELEASE + period / 2][:len(counts) + 1] + error
    oscillator_edges = []
    for (first, second), count in zip(zip(fb[:-1], fb[1:]), counts):
        oscillator_edges += list(first + 10e-12 + (second - first) * np.arange(count) / count)
    if drop is not None:
        fb = np.delete(fb, drop)
    stop = ref[-1] + period / 2 + 1e-9
    return sampled(stop, **{"v(ref)": pulse_corners(ref, vdd, period / 2),
                            "v(fb)": pulse_corners(fb, 1.75, 2e-9),
                            "dd": triangle_corners(oscillator_edges)})


def test_ten_cycle_edges_and_errors_known_answer():
    data = ten_data([32] * 10)
    ref = tencycles.reference_edges(data, 1.8, RELEASE)
    fb = tencycles.feedback_edges(data, RELEASE)
    assert ref[0] == pytest.approx(RELEASE + closedloop.PERIOD, abs=1e-15)
    assert fb[0] == pytest.approx(RELEASE + closedloop.PERIOD + 100e-12, abs=1e-15)
    errors = tencycles.comparisons(ref, fb, 10)
    assert np.allclose(errors, 100e-12, atol=1e-15)
    oscillator_edges = measure.crossings(data["time"], data["dd"], 0.0, "rise")
    assert tencycles.divide_ratio(oscillator_edges, fb[:11]) == (32, [32] * 10)


def test_ten_cycle_worst_count_in_either_order():
    high_worst = [32, 34, 32, 31, 32, 32, 32, 32, 32, 32]
    low_worst = [32, 33, 32, 29, 32, 32, 32, 32, 32, 32]
    for counts, worst in ((high_worst, 34), (high_worst[::-1], 34), (low_worst, 29), (low_worst[::-1], 29)):
        data = ten_data(counts)
        fb = tencycles.feedback_edges(data, RELEASE)
        oscillator_edges = measure.crossings(data["time"], data["dd"], 0.0, "rise")
        assert tencycles.divide_ratio(oscillator_edges, fb[:11]) == (worst, counts)


def test_ten_counts_need_the_eleventh_feedback_edge():
    data = ten_data([32, 32, 33, 32, 32, 32, 32, 32, 32, 31])
    fb = tencycles.feedback_edges(data, RELEASE)
    oscillator_edges = measure.crossings(data["time"], data["dd"], 0.0, "rise")
    assert tencycles.counted_ratio(oscillator_edges, fb) == (33, [32, 32, 33, 32, 32, 32, 32, 32, 32, 31])
    with pytest.raises(MeasureError):
        tencycles.counted_ratio(oscillator_edges, fb[:10])


def test_ten_cycle_missing_feedback_edge_fails():
    data = ten_data([32] * 10, drop=5)
    ref = tencycles.reference_edges(data, 1.8, RELEASE)
    fb = tencycles.feedback_edges(data, RELEASE)
    with pytest.raises(MeasureError):
        tencycles.comparisons(ref, fb, 10)
    # the edges before the missing one still compare
    assert np.allclose(tencycles.comparisons(ref, fb, 5), 100e-12, atol=1e-15)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def band_sweep(frequencies, runs):
    def sweep(corner, folder, codes, points, loaded=True, probed=()):
        runs.append(codes[0])
        return {codes[0]: [frequencies[codes[0]]]}, {}, []
    return sweep


@pytest.mark.parametrize("top, step, bend", [(4.45e9, 14e6, 0.0), (4.20e9, 9e6, 0.2), (4.90e9, 20e6, -0.15),
                                             (3.95e9, 14e6, 0.0), (4.95e9, 14e6, 0.0)])
def test_band_search_keeps_the_binary_search_code_with_fewer_runs(monkeypatch, top, step, bend):
    frequencies = [top - step * code * (1 + bend * code / 63) for code in oscillator.CODES]
    binary, secant = [], []
    monkeypatch.setattr(oscillator, "sweep", band_sweep(frequencies, binary))
    expected, _ = oscillator.search(None, None)
    monkeypatch.setattr(oscillator, "sweep", band_sweep(frequencies, secant))
    code, seen = loopmodel.search_band(None, None)
    assert code == expected
    assert len(set(secant)) <= len(set(binary))
    assert seen[code] == frequencies[code]
    # the kept code is the nearer of the two that bracket 4.0 GHz
    if 0 < code < 63:
        assert abs(frequencies[code] - 4.0e9) <= min(abs(frequencies[code - 1] - 4.0e9),
                                                     abs(frequencies[code + 1] - 4.0e9))


def test_band_search_nearer_code_in_both_orders(monkeypatch):
    # 4.0 GHz lies 3 MHz above code 20 in one case and 3 MHz below code 19 in the other
    for offset, expected in ((3e6, 20), (11e6, 19)):
        frequencies = [4.0e9 - offset + 14e6 * (20 - code) for code in oscillator.CODES]
        monkeypatch.setattr(oscillator, "sweep", band_sweep(frequencies, []))
        assert loopmodel.search_band(None, None)[0] == expected


def test_band_search_fails_when_a_run_fails(monkeypatch):
    def sweep(corner, folder, codes, points, loaded=True, probed=()):
        raise MeasureError("the table was not written")
    monkeypatch.setattr(oscillator, "sweep", sweep)
    with pytest.raises(MeasureError):
        loopmodel.search_band(None, None)
