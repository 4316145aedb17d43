#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spe.py : static phase error at three lock points, one sample
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, measure, oscillator, spice  # noqa: E402

LOCK_VINT = (0.50, 0.85, 1.20)

# The static error is set by the charge balance of the pumps, read from
# each cycle's integral charge against its phase error. The oscillator's
# gains only move it through the ripple they leave on vp, so the gains are
# taken at the middle band and about the centre of the window, with no
# band search and no curvature.
GAIN_CODE = 32

# ------------------------------------------------------------------------------
# Twin oscillator runs
# ------------------------------------------------------------------------------

# Both runs sit at the centre until TWIN_VP_TIME, then step vp and later vint
# by +TWIN_STEP in one run and by -TWIN_STEP in the other. The shared first
# part gives the rail current, the charges give the tuning-node loads and the
# frequency shifts give the gains. At ss the swing moved by 0.4 % between the
# halves of 3.5 ns to 5.0 ns, against 1.3 % from 3.0 ns and 6.5 % from 2.5 ns,
# and the rail current read from 3.5 ns and from 4 ns agreed within 0.1 %.
# The window therefore opens at 3.5 ns, not at the 6 ns of the band sweeps.
TWIN_SETTLE = 3.5e-9
TWIN_WINDOW = 1.5e-9
TWIN_STEP = oscillator.LOAD_STEP
TWIN_VP_TIME = TWIN_SETTLE + TWIN_WINDOW
TWIN_VINT_TIME = TWIN_VP_TIME + 1.2e-9
TWIN_STOP = TWIN_VINT_TIME + 1.2e-9

# The frequency after a step is read from 0.2 ns on, and the twin runs'
# difference cancels the drift of the shared part (0.2 MHz over 1.5 ns at
# tt). The gains are the fast ones, before the varactor bias nodes follow
# through their poly resistors, about half the gains between settled points.
# The lock sweeps last under 50 ns, so the fast gains are the ones they see.
TWIN_HOLD = 0.2e-9

# A 10 ps step in place of the band sweeps' 5 ps took 40 % off the twin runs
# at tt and moved the gains by up to 11 %, the loads by 0.3 % and the rail
# current by 0.03 %. The gains only reach the static error through the vp
# ripple, so the coarser step is kept here and nowhere else.
TWIN_TIME_STEP = 10e-12

TWIN_VECTORS = ["dd", "divided", "i(vsense)", "i(vvp)", "i(vvint)"]
TWINS_MATCH = 1e-4


def twin_jobs(corner, code=GAIN_CODE, vint=oscillator.V_I0, vp=oscillator.V_P0):
    jobs = []
    for sign, label in ((1, "up"), (-1, "down")):
        name = f"twin_{code:02d}_{label}"
        body = oscillator.source_lines(
            code, vint, vp,
            vint_source=oscillator.step_source(vint, sign * TWIN_STEP, TWIN_VINT_TIME),
            vp_source=oscillator.step_source(vp, sign * TWIN_STEP, TWIN_VP_TIME))
        body += oscillator.stage_lines(corner, sense_rail=True) + ["* start-up kick", oscillator.KICK]
        body += oscillator.control_lines(TWIN_STOP, f"{name}.txt", TWIN_VECTORS,
                                         lets=["let divided = v(i_p) - v(i_n)"], step=TWIN_TIME_STEP)
        jobs.append((name, spice.deck(corner, f"oscillator gains, loads and rail at code {code}, step {label}",
                                      "\n".join(body))))
    return jobs


def twin_reading(data):
    """(centre, vp-stepped, both-stepped) frequencies, the two charges and the rail current of one run."""
    time_axis, dd = data["time"], data["dd"]

    # The last sample stands for TWIN_STOP, which the deck prints rounded.
    stop = float(time_axis[-1])
    if abs(stop - TWIN_STOP) > 1e-12:
        raise measure.MeasureError(f"the run ends at {stop:.4e} s, not at {TWIN_STOP:.4e} s")

    centre = oscillator.running(time_axis, dd, TWIN_SETTLE, TWIN_VP_TIME)
    stepped_vp = measure.frequency(time_axis, dd, 0.0, TWIN_VP_TIME + TWIN_HOLD, TWIN_VINT_TIME)
    stepped_both = measure.frequency(time_axis, dd, 0.0, TWIN_VINT_TIME + TWIN_HOLD, stop)

    # ngspice counts a source's current from its positive node through the
    # source, so the charge a source delivers is minus the integral.
    period = 1 / centre
    into_vp = -measure.delivered_charge(time_axis, data["i(vvp)"], TWIN_VP_TIME, TWIN_VINT_TIME, period)
    into_vint = -measure.delivered_charge(time_axis, data["i(vvint)"], TWIN_VINT_TIME, stop, period)

    edges = measure.crossings(time_axis, data["divided"], 0.0, "rise")
    edges = edges[(edges >= TWIN_SETTLE) & (edges <= TWIN_VP_TIME)]
    rail = measure.cycle_mean(time_axis, data["i(vsense)"], edges)
    return (centre, stepped_vp, stepped_both), (into_vp, into_vint), rail


def twin_gains(up, down, step=TWIN_STEP):
    """Tuning surface from the frequencies of the up and down runs, each (centre, vp stepped, both stepped)."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != (3,) or down.shape != (3,) or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise measure.MeasureError("each run gives three frequencies")
    if abs(up[0] - down[0]) > TWINS_MATCH * up[0]:
        raise measure.MeasureError(f"the twin runs differ before their steps ({up[0]:.6e} Hz, {down[0]:.6e} Hz)")
    k_p = (up[1] - down[1]) / (2 * step)
    k_i = (up[2] - down[2]) / (2 * step) - k_p
    if k_p <= 0 or k_i <= 0:
        raise measure.MeasureError(f"the oscillator does not rise with its tuning inputs (Kp {k_p:.3e}, Ki {k_i:.3e})")
    centre = (up[0] + down[0]) / 2
    return {"f_fit": centre, "k_p": k_p, "k_i": k_i, "k_ii": 0.0, "k_pi": 0.0, "k_pp": 0.0}


def rail_of(up, down):
    """Mean of the two runs' rail currents, which share their first part."""
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"the converters draw {up:.3e} A and {down:.3e} A from vdd_clk")
    if abs(up - down) > TWINS_MATCH * up:
        raise measure.MeasureError(f"the twin runs draw different rail currents ({up:.4e} A, {down:.4e} A)")
    return (up + down) / 2


def oscillator_setup(corner, folder):
    """Gains, tuning-node loads and rail current of the loaded transistor oscillator."""
    jobs = twin_jobs(corner)
    spice.run_many(jobs, folder)
    readings = [twin_reading(spice.table(folder / f"{name}.txt", ["time"] + TWIN_VECTORS)) for name, _ in jobs]
    (up_frequencies, up_charges, up_rail), (down_frequencies, down_charges, down_rail) = readings

    parameters = twin_gains(up_frequencies, down_frequencies)
    loads = oscillator.load_capacitances(up_charges, down_charges, TWIN_STEP)
    return closedloop.Setup(parameters, loads, rail_of(up_rail, down_rail))


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def largest(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise measure.MeasureError("no static errors to compare")
    return max(errors, key=abs)


def point_name(vint):
    return f"lock_{round(vint * 100):03d}"


def lock_points(setup):
    return [(vint, closedloop.centred(setup.parameters, vint)["f_fit"], f"{point_name(vint)}.txt")
            for vint in LOCK_VINT]


# ------------------------------------------------------------------------------
# Lock deck time step
# ------------------------------------------------------------------------------

# Against a 2 ps ceiling with trtol=1, a 40 ps ceiling with trtol=7 moved a
# lock point's error by up to 5.9 ps, and with trtol=1 by at most 0.33 ps for
# about the same CPU time. trtol sets the error here, not the ceiling.
LOCK_STEP = 40e-12
LOCK_TRTOL = 1


class Stepping:
    """Time-step ceiling (s) and trtol of the lock deck."""

    def __init__(self, step=LOCK_STEP, trtol=LOCK_TRTOL):
        if not (step > 0 and trtol > 0):
            raise ValueError(f"step {step} and trtol {trtol} must both be positive")
        self.step = step
        self.trtol = trtol

    @classmethod
    def parse(cls, text):
        """'STEP_PS:TRTOL', for example '40:7'."""
        try:
            step, trtol = text.split(":")
            return cls(float(step) * 1e-12, float(trtol))
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not STEP_PS:TRTOL") from None

    @property
    def tag(self):
        return f"s{self.step * 1e12:g}t{self.trtol:g}".replace(".", "p")


def lock_deck(corner, setup, points, options, guesses=None, stepping=None):
    stepping = stepping or Stepping()
    lines = closedloop.sweep_lines(corner, setup, points, options, guesses, stepping.step, stepping.trtol)
    return spice.deck(corner, "static error near lock at each vint point", "\n".join(lines))


def guesses_of(corner, setup, points, folder):
    """Each lock point's operating point from the guess deck, for the lock deck's .nodeset."""
    lines = closedloop.guess_lines(corner, setup, points)
    log = spice.run(spice.deck(corner, "operating point of each lock point, vint held", "\n".join(lines)),
                    folder, "lock_guess")
    return closedloop.operating_points(log, len(points))


def read_point(folder, point):
    vint, _, table = point
    data = spice.table(folder / table, ["time"] + closedloop.VECTORS)
    closedloop.check_start(data, vint)
    return data


def lock_runs(corner, setup, folder, stepping=None, guesses=None):
    """{vint: table data} of every lock point, and the mismatch marks of every run."""
    found, marks = {}, []
    pending = lock_points(setup)
    if guesses is None:
        guesses = guesses_of(corner, setup, pending, folder)

    # The retry keeps the stepping without guesses, as a second way in.
    for name, options, start in (("lock", closedloop.LOCK_OPTIONS, guesses),
                                 ("lock_retry", closedloop.RETRY_OPTIONS, None)):
        log = spice.run(lock_deck(corner, setup, pending, options, start, stepping), folder, name)
        marks.extend(closedloop.lock_marks(log, len(pending)))
        missed = []
        for point in pending:
            try:
                found[point[0]] = read_point(folder, point)
            except measure.MeasureError as missing:
                print(f"# {missing}", flush=True)
                missed.append(point)
        pending = missed
        if not pending:
            return found, marks
    raise measure.MeasureError(f"no run began at vint {', '.join(f'{point[0]:.2f} V' for point in pending)}")


def sample_errors(corner, runs, marks):
    spread = closedloop.same_draw(marks)
    print(f"# lock points share one mismatch draw, marks within {spread:.1e}")
    return [closedloop.static_error(runs[vint], corner.vdd) for vint in LOCK_VINT]


def largest_shift(errors, reference):
    """The largest move of any lock point's error from the reference setting's, with its sign."""
    if len(errors) != len(reference) or not errors:
        raise measure.MeasureError(f"{len(errors)} errors against {len(reference)} reference errors")
    return largest([error - base for error, base in zip(errors, reference)])


# ------------------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------------------

def compare(corner, setup, folder, settings):
    """Errors of one sample under each stepping, against the first, which is the tight run."""
    points = lock_points(setup)
    guesses = guesses_of(corner, setup, points, folder / "lock")
    reference = None
    for stepping in settings:
        before = spice.cpu_seconds()
        runs, marks = lock_runs(corner, setup, folder / f"lock_{stepping.tag}", stepping, guesses)
        errors = sample_errors(corner, runs, marks)
        for vint, error in zip(LOCK_VINT, errors):
            print(f"error_{round(vint * 100):03d}_ps_{stepping.tag} = {error * 1e12:.3f}")
        if reference is None:
            reference = errors
        else:
            print(f"shift_ps_{stepping.tag} = {largest_shift(errors, reference) * 1e12:.3f}")
        print(f"lock_cpu_s_{stepping.tag} = {spice.cpu_seconds() - before:.1f}")
    spice.print_cpu()


def main(argv=None):
    parser = argparse.ArgumentParser(description="static phase error of one sample")
    parser.add_argument("--compare", nargs="+", type=Stepping.parse, metavar="STEP_PS:TRTOL",
                        help="run the lock deck at each setting, the first being the tight reference")
    arguments = parser.parse_args(argv)

    began = time.monotonic()
    corner = spice.Corner()
    folder = corner.folder / "spe"

    setup = oscillator_setup(corner, folder / "osc")

    if arguments.compare:
        compare(corner, setup, folder, arguments.compare)
        return

    runs, marks = lock_runs(corner, setup, folder / "lock")
    errors = sample_errors(corner, runs, marks)

    print(f"kp_mhz_per_v = {setup.parameters['k_p'] / 1e6:.2f}")
    print(f"ki_mhz_per_v = {setup.parameters['k_i'] / 1e6:.2f}")
    for vint, error in zip(LOCK_VINT, errors):
        print(f"error_{round(vint * 100):03d}_ps = {error * 1e12:.2f}")
    print(f"error_ps = {largest(errors) * 1e12:.2f}")
    print(f"# sample seconds {time.monotonic() - began:.1f} wall")
    spice.print_cpu()


if __name__ == "__main__":
    main()
