#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : model bench, and the loop runs compared with it
# ------------------------------------------------------------------------------

import argparse
import cmath
import concurrent.futures
import contextlib
import heapq
import itertools
import math
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from pllbench import closedloop, loopmodel, measure, oscillator, response, spice, tencycles  # noqa: E402


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def print_constants(found):
    p = found["parameters"]
    print(f"band_code = {found['code']}")
    print(f"fit_residual_mhz = {found['residual'] / 1e6:.3f}")
    print(f"lock_vint_v = {found['vint']:.4f}")
    print(f"kp_mhz_per_v = {p.kp_hz_per_v / 1e6:.2f}")
    print(f"ki_mhz_per_v = {p.ki_hz_per_v / 1e6:.2f}")
    print(f"ip_ua = {p.ip_a * 1e6:.2f}")
    print(f"ii_ua = {p.ii_a * 1e6:.2f}")
    print(f"r_kohm = {p.r_ohm / 1e3:.3f}")
    print(f"cp_pf = {p.cp_f * 1e12:.4f}")
    print(f"ci_pf = {p.ci_f * 1e12:.3f}")
    print(f"reset_ps = {p.reset_s * 1e12:.1f}")
    print(f"loop_delay_ps = {p.loop_delay_s * 1e12:.1f}")
    print("\n".join(response.response_lines(found["response"])))


def lock_name(vint):
    return f"lock_{round(vint * 100):03d}"


def print_lock_points(worst, surface):
    print("\n".join(loopmodel.worst_lines(worst)))
    print("\n".join(loopmodel.lock_point_lines(worst, surface)))


def print_spread(p):
    worst = model.spread(p)
    print(f"spread_bandwidth_low_mhz = {worst['bandwidth_low_mhz']:.3f}")
    print(f"spread_bandwidth_high_mhz = {worst['bandwidth_high_mhz']:.3f}")
    print(f"spread_margin_deg = {worst['phase_margin_low_deg']:.2f}")


def print_shares(total_name, share_name, unit, shares, vint, vint_name):
    """The total and shares at the worst lock point vint, then each lock point's total."""
    print(f"{total_name}_{unit} = {shares[vint]['total']:.4f}")
    print(f"{vint_name} = {vint:.2f}")
    for name in sorted(set(shares[vint]) - {"total"}):
        print(f"{share_name}_{name}_{unit} = {shares[vint][name]:.4f}")
    for each, found in shares.items():
        print(f"{lock_name(each)}_{total_name}_{unit} = {found['total']:.4f}")


def print_ripple(sets):
    paths = {vint: model.ripple_pp_ps(p) for vint, p in sets.items()}
    vint, _ = model.highest({vint: shares["total"] for vint, shares in paths.items()}, "ripple jitter")
    p = sets[vint]
    print(f"pushing_mhz_per_v = {abs(p.pushing_hz_per_v) / 1e6:.3f}")
    print(f"pushing_phase_deg = {math.degrees(cmath.phase(p.pushing_hz_per_v)):.1f}")
    print_shares("ripple_jitter", "ripple_share", "pp_ps", paths, vint, "ripple_vint_v")


def print_noise(sets):
    print("# random jitter is an estimate from simulated sensitivities and device noise")
    shares = {vint: model.jitter(p) for vint, p in sets.items()}
    vint, _ = model.highest({vint: each["total"] for vint, each in shares.items()}, "jitter")
    p = sets[vint]
    print(f"vp_noise_nv_per_rthz = {p.vp_noise_v_per_rthz * 1e9:.2f}")
    print(f"detector_jitter_ps = {p.detector_jitter_s * 1e12:.3f}")
    for offset, level in p.oscillator_noise_dbc_per_hz:
        print(f"oscillator_dbc_at_{offset / 1e3:.0f}khz = {level:.2f}")
    print_shares("jitter", "jitter_share", "ps", shares, vint, "jitter_vint_v")
    return vint


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

# Random jitter is specified at the typical corner alone, and its noise runs
# are the dearest part of the bench, so they run there only.
NOISE_CORNERS = ("tt",)

def run_model(corner, folder):
    with_noise = corner.name in NOISE_CORNERS
    found = loopmodel.measured(corner, folder, with_noise=with_noise, with_ripple=True, with_lock_points=True)
    print_constants(found)
    print("\n".join(loopmodel.loaded_lines(found)))

    # Each row is taken at its worst lock point of the window. The bandwidth's
    # worst is the crossover nearest either limit, the margin's the lowest,
    # and the ripple's and jitter's the largest.
    worst = loopmodel.worst_lock_point(found)
    sets = worst["sets"]
    print_lock_points(worst, found["surface"])
    saved = worst["worst_margin"][0]
    print_spread(sets[saved])
    print_ripple(sets)
    if with_noise:
        saved = print_noise(sets)
    model.save(sets[saved], corner.folder / "model.json")
    print(f"saved_set_vint_v = {saved:.2f}")


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

class Slots:
    """A fixed number of ngspice processes, handed out by priority, then in order of asking."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def held(self, priority):
        ticket = (priority, next(self.tickets))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


# The transistor cycles are the longest chain, so their runs go first, then
# the settling run, then the step runs that start from its lock.
TEN_FIRST, SETTLE_NEXT, STEPS_LAST = 0, 1, 2


def lock_setup(corner, folder, code, surface, vint, found):
    """Tuning-node loads from the model's block runs, and the converter rail current."""
    rail = oscillator.rail_current(corner, folder / "rail", code, vint, oscillator.V_P0)
    return closedloop.Setup(surface, found["loads"], rail, loopmodel.behavioural_response(found["response"]))


def loop_runs(corner, folder, setup, ten):
    """Settling, both steps and the transistor cycles, each task holding one ngspice process at a time."""
    # as many slots as spice's own gate lets through, so that priority decides
    slots = Slots(spice.WORKERS)

    def held(priority, function, *arguments):
        with slots.held(priority):
            return function(*arguments)

    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        points = ten.first_points()
        probes = [pool.submit(held, TEN_FIRST, ten.probe, vint, False, number) for number, vint in enumerate(points)]
        settled = pool.submit(held, SETTLE_NEXT, closedloop.settle, corner, folder / "settle", setup)

        first = [(vint, probe.result()[0]) for vint, probe in zip(points, probes)]
        pool.submit(held, TEN_FIRST, ten.tune, first).result()
        closed = {name: pool.submit(held, TEN_FIRST, ten.closed, name) for name in ten.cases()}

        data, errors, mean, spread, cycles = settled.result()
        vint = float(np.mean(data["v(vint)"][closedloop.tail_of(data)]))
        steps = [pool.submit(held, STEPS_LAST, function, corner, folder / name, setup, vint, mean)
                 for name, function in (("phase", closedloop.phase_step), ("frequency", closedloop.frequency_step))]

        settle = (data, errors, mean, spread, cycles)
        return settle, [step.result() for step in steps], ten.figures({name: run.result() for name, run in closed.items()})


def model_steps(p, cycles, tuning):
    """The model's phase and frequency step responses, aligned with the transistor runs.

    Both run the model's oscillator on the fitted tuning surface about the
    lock point: the 0.5 % step moves vint by about 0.2 V, over which Ki
    changes by up to half. The frequency step's first transistor comparison
    is the first shortened period, which is the model's second.
    """
    phase = model.phase_step(p, cycles=cycles, tuning=tuning).errors_s
    frequency = model.frequency_step(p, cycles=cycles + 1, tuning=tuning).errors_s[1:]
    return phase, frequency


# The model's small-start row is taken at tt, on twenty cycles from 30 ps, and
# the sign there on 100 ps runs that stop after their first correction. The
# other corners run the ten 100 ps cycles that count and sign need, because a
# twenty-cycle run takes 1.8 times the timepoints of a ten-cycle one (39300
# against 21700 at ss_cold).
SMALL_START_CORNERS = ("tt",)


def print_small_start(found, transistor, pair, worst=None):
    """The small-start comparison on the loaded gains, and the gain factor that the transistor cycles show.

    The factor is fitted at the lock point and carried to every lock point
    of worst, where given.
    """
    p, tuning = loopmodel.loaded_set(found)
    compared = tencycles.small_start(p, transistor, tuning, pair)
    for line in tencycles.small_start_lines(compared):
        print(line)
    scale, pct = tencycles.fitted_gain(p, compared["measured"], tuning)
    fitted, _ = tencycles.scaled_gains(p, tuning, scale)
    print(f"small_start_gain_scale = {scale:.3f}")
    print(f"small_start_fitted_error_pct = {pct:.2f}")
    print(f"fitted_lock_bandwidth_mhz = {model.bandwidth_mhz(fitted):.3f}")
    print(f"fitted_lock_phase_margin_deg = {model.phase_margin_deg(fitted):.2f}")
    if worst is not None:
        sets = {vint: tencycles.scaled_gains(each, None, scale)[0] for vint, each in worst["sets"].items()}
        scaled = model.lock_points(sets, loopmodel.BANDWIDTH_LOW_HZ, loopmodel.BANDWIDTH_HIGH_HZ)
        print(f"fitted_bandwidth_mhz = {scaled['worst_bandwidth'][1] / 1e6:.3f}")
        print(f"fitted_phase_margin_deg = {scaled['worst_margin'][1]:.2f}")


def run_loop(corner, folder):
    small = corner.name in SMALL_START_CORNERS
    found = loopmodel.measured(corner, folder, with_loaded=small)
    p, code, vint = found["parameters"], found["code"], found["vint"]
    print_constants(found)
    if small:
        print("\n".join(loopmodel.loaded_lines(found)))
    tuning = loopmodel.tuning_at(found["surface"], vint)
    setup = lock_setup(corner, folder, code, found["surface"], vint, found["found"])
    print(f"rail_current_ma = {setup.rail_current * 1e3:.3f}")

    plan = tencycles.SIGN_AND_SMALL_START if small else tencycles.COUNT_AND_SIGN
    ten = tencycles.Runs(corner, folder / "ten", code, vint, plan)
    (data, errors, mean, spread, cycles), (phase, frequency), transistor = loop_runs(corner, folder, setup, ten)

    # settling
    print(f"settle_cycles = {cycles}")
    print(f"settle_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_error_ps = {mean * 1e12:.3f}")
    print(f"settle_wander_ps = {spread * 1e12:.3f}")
    tail = closedloop.tail_of(data)
    print(f"settle_vp_offset_mv = {np.mean(data['v(vp)'][tail] - data['v(vref)'][tail]) * 1e3:.2f}")
    print(f"settle_vint_v = {np.mean(data['v(vint)'][tail]):.4f}")

    # reference spur from the tuning-node ripple at lock
    start = data["time"][-1] - 4 * closedloop.PERIOD
    ripple = [(measure.tone_amplitude(data["time"], data["v(vp)"], closedloop.REFERENCE, start, 3), p.kp_hz_per_v),
              (measure.tone_amplitude(data["time"], data["v(vint)"], closedloop.REFERENCE, start, 3), p.ki_hz_per_v)]
    print(f"spur_dbc = {measure.spur_dbc(ripple, closedloop.REFERENCE):.1f}")

    # step runs against the model, each from its own lock error
    print(f"step_kp_mhz_per_v = {tuning.kp_hz_per_v / 1e6:.2f}")
    print(f"step_ki_mhz_per_v = {tuning.ki_hz_per_v / 1e6:.2f}")
    expected = model_steps(p, closedloop.STEP_CYCLES, tuning)
    for name, (step_errors, swing), predicted in zip(("phase", "frequency"), (phase, frequency), expected):
        response = step_errors - mean
        peak = response[np.argmax(np.abs(response))]
        print(f"{name}_step_vp_swing_v = {swing:.4f}")
        print(f"{name}_step_peak_error_ps = {peak * 1e12:.1f}")
        print(f"{name}_step_error_pct = {model.agreement_pct(predicted, response):.2f}")

    # transistor cycles, started in lock
    for line in tencycles.report(transistor):
        print(line)
    if small:
        print_small_start(found, transistor, ("small_late", "small_early"))
    tencycles.check_start(tencycles.worst_start(transistor))


# ------------------------------------------------------------------------------
# Small-start cycles alone
# ------------------------------------------------------------------------------

def cycle_runs(ten):
    """Probes, the tuned start and the closed runs of the transistor cycles, two at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        points = ten.first_points()
        probes = [pool.submit(ten.probe, vint, False, number) for number, vint in enumerate(points)]
        ten.tune([(vint, probe.result()[0]) for vint, probe in zip(points, probes)])
        closed = {name: pool.submit(ten.closed, name) for name in ten.cases()}
        return ten.figures({name: run.result() for name, run in closed.items()})


def run_cycles(corner, folder):
    """The loop bench's small-start comparison at any corner, for `make cycles`."""
    found = loopmodel.measured(corner, folder, with_lock_points=True)
    code, vint = found["code"], found["vint"]
    print_constants(found)
    print("\n".join(loopmodel.loaded_lines(found)))
    worst = loopmodel.worst_lock_point(found)
    print_lock_points(worst, found["surface"])
    ten = tencycles.Runs(corner, folder / "ten", code, vint, tencycles.SMALL_START_ALONE)
    transistor = cycle_runs(ten)
    for line in tencycles.report(transistor):
        print(line)
    print_small_start(found, transistor, ("late", "early"), worst)
    tencycles.check_start(tencycles.worst_start(transistor))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=("model", "loop", "cycles"))
    arguments = parser.parse_args()
    corner = spice.Corner()
    if arguments.stage == "model":
        run_model(corner, corner.folder / "model")
    elif arguments.stage == "loop":
        run_loop(corner, corner.folder / "loop")
    else:
        run_cycles(corner, corner.folder / "cycles")
    spice.print_cpu()


if __name__ == "__main__":
    main()
