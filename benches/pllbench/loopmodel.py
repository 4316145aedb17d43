# ------------------------------------------------------------------------------
# loopmodel.py : model parameters from the block runs
# ------------------------------------------------------------------------------

import concurrent.futures
import math

import model

from . import loaded, loopconst, measure, noise, oscillator, response, ripple

# Full-swing points of the gains, as in the osc bench
VP_LOW, VP_HIGH = 0.70, 1.10
VINT_LOW, VINT_HIGH = 0.50, 1.20
# vref's noise is not white, and the loop sees it near its own bandwidth
VP_NOISE_POINT = "1mhz"
NOISE_OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
OUTPUT_NETS = ("xclkfb_x_p", "xclkfb_z", "clk_fb")


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

# A code moves the band by about 14 MHz, which seeds the first secant step.
CODE_STEP_HZ = -14e6


def next_probe(low, high, seen, target=oscillator.TARGET):
    """The code to run next inside the open bracket (low, high), by a secant
    through the nearest codes already run, or by halving while fewer than one is known."""
    known = sorted(seen)
    if not known:
        return (low + high) // 2
    if len(known) == 1:
        code = known[0]
        estimate = code + (target - seen[code]) / CODE_STEP_HZ
    else:
        first, second = sorted(known, key=lambda code: abs(seen[code] - target))[:2]
        slope = (seen[second] - seen[first]) / (second - first)
        if not slope < 0:
            return (low + high) // 2
        estimate = first + (target - seen[first]) / slope
    return min(max(int(round(estimate)), low + 1), high - 1)


def search_band(corner, folder, vint=oscillator.V_I0, vp=oscillator.V_P0, target=oscillator.TARGET):
    """The code of the logic's binary search, with the runs placed by secant steps.

    The bracket is narrowed exactly as in oscillator.search, a code above
    target moving the low end up, so the result is the same code. Only the
    choice of the code to run inside the bracket differs, which at about
    14 MHz a code finds the bracket in three or four runs instead of six.
    """
    low, high = 0, len(oscillator.CODES) - 1
    seen = {}

    def at(code):
        if code not in seen:
            found, _, _ = oscillator.sweep(corner, folder, [code], [(vint, vp)])
            seen[code] = found[code][0]
        return seen[code]

    while high - low > 1:
        probe = next_probe(low, high, seen, target)
        if at(probe) > target:
            low = probe
        else:
            high = probe
    best = min((low, high), key=lambda code: abs(at(code) - target))
    return best, seen


def fit_oscillator(corner, folder, code=None, centre=None):
    """Band nearest 4.0 GHz at vmid, unless given, then the tuning surface of that band, both loaded.

    centre is the band's frequency at (V_I0, V_P0) where this bench has
    already run that point, as the band search does.
    """
    if code is None:
        code, seen = search_band(corner, folder)
        centre = seen[code]
    if centre is not None and not (math.isfinite(centre) and centre > 0):
        raise measure.MeasureError(f"the centre frequency {centre!r} is not a positive number")
    points = [(vint, vp) for vint in oscillator.FIT_VINT for vp in oscillator.FIT_VP]
    known = {} if centre is None else {(oscillator.V_I0, oscillator.V_P0): centre}
    pending = [point for point in points if point not in known]
    found, _, _ = oscillator.sweep(corner, folder, [code], pending)
    known.update(zip(pending, found[code]))
    parameters, residual = oscillator.fit(points, [known[point] for point in points])
    return code, parameters, residual


def full_swing_gains(surface, vint):
    """Kp across vp 0.7 V to 1.1 V at the lock vint, and Ki across the vint window at vref."""
    kp = (oscillator.surface(surface, vint, VP_HIGH) - oscillator.surface(surface, vint, VP_LOW)) / (VP_HIGH - VP_LOW)
    ki = ((oscillator.surface(surface, VINT_HIGH, oscillator.V_P0) - oscillator.surface(surface, VINT_LOW, oscillator.V_P0))
          / (VINT_HIGH - VINT_LOW))
    return kp, ki


def tuning_at(surface, vint, vp=oscillator.V_P0):
    """The fitted surface about the lock point (vint, vp), for the model's step runs.

    With di = vint - V_I0 and dp = vp - V_P0, the slopes there are
    Kp = k_p + k_pi di + 2 k_pp dp and Ki = k_i + 2 k_ii di + k_pi dp, and the
    second-order terms carry over unchanged.
    """
    di, dp = vint - oscillator.V_I0, vp - oscillator.V_P0
    return model.Tuning(kp_hz_per_v=surface["k_p"] + surface["k_pi"] * di + 2 * surface["k_pp"] * dp,
                        ki_hz_per_v=surface["k_i"] + 2 * surface["k_ii"] * di + surface["k_pi"] * dp,
                        kii_hz_per_v2=surface["k_ii"], kpi_hz_per_v2=surface["k_pi"],
                        kpp_hz_per_v2=surface["k_pp"])


# The loop rows are read at the window's two ends and its centre, because the
# integral curve's local slope changes several times over across it. Only the
# gains move between the points. The tuning-node loads stay those measured at
# the corner's own lock point, where c_vint is a few percent of Ci.
LOCK_VINT = (VINT_LOW, oscillator.V_I0, VINT_HIGH)

# Ki at each lock point is a central difference of two points measured
# SLOPE_STEP either side of it at vref, so the window's ends are read with
# points beyond them. The quadratic through the ends and the centre gave the
# ends a one-sided slope. Kp is the fit's slope at vref, whose rows run from
# 0.70 V to 1.10 V on both sides of it.
SLOPE_STEP = 0.05


# the specification's loop bandwidth row, whose worst lock point is the
# crossover nearest either limit
BANDWIDTH_LOW_HZ = 3e6
BANDWIDTH_HIGH_HZ = 5e6


def slope_points(points=LOCK_VINT, step=SLOPE_STEP):
    """(vint, vp) below and above each lock point, in that order."""
    return [(vint + sign * step, oscillator.V_P0) for vint in points for sign in (-1, 1)]


def central_slopes(frequencies, points=LOCK_VINT, step=SLOPE_STEP):
    """{vint: Ki} from the frequencies at slope_points(points, step)."""
    values = [float(value) for value in frequencies]
    if len(values) != 2 * len(points) or not all(math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"{len(points)} lock points need {2 * len(points)} positive frequencies, "
                                   f"not {frequencies!r}")
    return {vint: (values[2 * index + 1] - values[2 * index]) / (2 * step) for index, vint in enumerate(points)}


def lock_slopes(corner, folder, code, points=LOCK_VINT):
    """Ki at each lock point, from the oscillator either side of it."""
    found, _, _ = oscillator.sweep(corner, folder, [code], slope_points(points))
    return central_slopes(found[code], points)


def kp_scale(found):
    """Loaded over fitted Kp at the lock point: the gain with vp on its filter over the surface's
    slope at vp 0.90 V, which is the chord of a quadratic through vp 0.70, 0.90 and 1.10 V on an
    ideal source and so misses both the steep middle of the varactor's curve and vp's ripple."""
    fitted = tuning_at(found["surface"], found["vint"]).kp_hz_per_v
    local = loaded_figures(found)["kp_hz_per_v"]
    if not (math.isfinite(local) and local > 0 and fitted > 0):
        raise measure.MeasureError(f"no local Kp from a loaded gain of {local!r} Hz/V over a fitted {fitted!r} Hz/V")
    return local / fitted


def ki_scale(found):
    """Loaded over source-driven Ki at the lock point, which carries to the central slopes of the other lock points."""
    driven = found["response"]["vint"].settled_hz_per_v
    local = loaded_figures(found)["ki_hz_per_v"]
    if not (math.isfinite(local) and local > 0 and driven > 0):
        raise measure.MeasureError(f"no Ki scale from a loaded gain of {local!r} Hz/V over {driven!r} Hz/V")
    return local / driven


def loaded_figures(found):
    if "loaded" not in found:
        raise measure.MeasureError("the lock points need the loaded tuning gains; run measured() with_lock_points")
    return found["loaded"]


def load_changes(found):
    """Loaded over source-driven gain less one, of Kp and of Ki, at the lock point."""
    gains = loaded_figures(found)
    return {name: gains[f"{name}_hz_per_v"] / found["response"][tuned].settled_hz_per_v - 1
            for name, tuned in (("kp", "vp"), ("ki", "vint"))}


def loaded_lines(found):
    """The printed figures of the loaded gains beside the twin pairs' source-driven ones."""
    gains, changes = loaded_figures(found), load_changes(found)
    return [f"kp_loaded_mhz_per_v = {gains['kp_hz_per_v'] / 1e6:.2f}",
            f"ki_loaded_mhz_per_v = {gains['ki_hz_per_v'] / 1e6:.2f}",
            f"vp_ripple_mv = {gains['vp_ripple_v'] * 1e3:.1f}",
            f"kp_load_change_pct = {100 * changes['kp']:.2f}",
            f"ki_load_change_pct = {100 * changes['ki']:.2f}",
            f"tuning_load_change_pct = {100 * max(abs(value) for value in changes.values()):.2f}",
            f"loaded_cpu_s = {gains['cpu_s']:.1f}"]


def loaded_set(found):
    """The parameter set and a linear tuning with the loaded gains at the lock point.

    A small start moves vp and vint by millivolts, so the loop sees the
    local slopes there, with vp on its filter, rather than the full-swing
    chords of the fit.
    """
    gains = loaded_figures(found)
    kp, ki = gains["kp_hz_per_v"], gains["ki_hz_per_v"]
    local = found["parameters"].replace(kp_hz_per_v=kp, ki_hz_per_v=ki)
    return local, model.Tuning(kp_hz_per_v=kp, ki_hz_per_v=ki)


def lock_point_sets(p, surface, slopes, points=LOCK_VINT, scale=1.0, ki_scale=1.0):
    """{vint: p with Kp the surface's slope at (vint, V_P0) times scale and Ki the central difference there
    times ki_scale}.

    Ki is taken as zero where the difference is negative, since a varactor
    cannot tune backwards. That gives the lowest crossover the point can
    have. Kp must stay positive.
    """
    missing = [vint for vint in points if vint not in slopes]
    if missing:
        raise measure.MeasureError(f"no measured Ki at vint {', '.join(f'{vint:.2f}' for vint in missing)} V")
    sets = {}
    for vint in points:
        tuning = tuning_at(surface, vint)
        sets[vint] = p.replace(kp_hz_per_v=tuning.kp_hz_per_v * scale, ki_hz_per_v=max(slopes[vint], 0.0) * ki_scale)
    return sets


def worst_lock_point(found, points=LOCK_VINT):
    """Sets of each lock point of a measured() result, and the worst crossover and margin.

    The loop works on the small-signal gains at its lock point with vp and
    vint loaded as pll_top loads them, so Kp is the fitted slope brought to
    the loaded gain at the measured lock point, and each central Ki is
    scaled by the loaded over the source-driven Ki there.
    """
    if "slopes" not in found:
        raise measure.MeasureError("the lock points need the central slopes; run measured() with_lock_points")
    scale, integral = kp_scale(found), ki_scale(found)
    sets = lock_point_sets(found["parameters"], found["surface"], found["slopes"], points, scale, integral)
    return dict(model.lock_points(sets, BANDWIDTH_LOW_HZ, BANDWIDTH_HIGH_HZ), sets=sets, kp_scale=scale,
                ki_scale=integral)


def lock_name(vint):
    return f"lock_{round(vint * 100):03d}"


def lock_point_lines(worst, surface):
    """Gains, crossover and margin of each lock point of worst_lock_point(), beside the fit's own Ki."""
    lines = [f"kp_local_scale = {worst['kp_scale']:.4f}", f"ki_local_scale = {worst['ki_scale']:.4f}"]
    for vint, p in worst["sets"].items():
        name = lock_name(vint)
        lines += [f"{name}_kp_mhz_per_v = {p.kp_hz_per_v / 1e6:.2f}",
                  f"{name}_ki_mhz_per_v = {p.ki_hz_per_v / 1e6:.2f}",
                  f"{name}_ki_fit_mhz_per_v = {tuning_at(surface, vint).ki_hz_per_v / 1e6:.2f}",
                  f"{name}_bandwidth_mhz = {worst['bandwidth_hz'][vint] / 1e6:.3f}",
                  f"{name}_phase_margin_deg = {worst['phase_margin_deg'][vint]:.2f}"]
    return lines


def worst_lines(worst):
    """The bandwidth and margin figures of worst_lock_point(), each with its lock point."""
    (bandwidth_vint, bandwidth), (margin_vint, margin) = worst["worst_bandwidth"], worst["worst_margin"]
    return [f"bandwidth_mhz = {bandwidth / 1e6:.3f}", f"bandwidth_vint_v = {bandwidth_vint:.2f}",
            f"phase_margin_deg = {margin:.2f}", f"phase_margin_vint_v = {margin_vint:.2f}"]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def run_blocks(jobs, workers=3):
    """Run {name: (function, arguments)} side by side; returns {name: result}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, arguments) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def loop_jobs(corner, folder, code, vint):
    vp = oscillator.V_P0
    return {
        "response": (response.tuning_response, (corner, folder / "response", code, vint, vp)),
        "loads":  (oscillator.tuning_loads, (corner, folder / "loads", code, vint, vp)),
        "filter": (loopconst.filter_values, (corner, folder / "filter")),
        "pumps":  (noise.pump_noise, (corner, folder / "pumps")),
        "reset":  (loopconst.reset_width, (corner, folder / "reset")),
        "delay":  (loopconst.loop_delay, (corner, folder / "delay", code, vint, vp)),
    }


def noise_jobs(corner, folder, code, vint):
    vp = oscillator.V_P0
    return {
        "vp_noise":   (noise.filter_noise, (corner, folder / "filter_noise")),
        "oscillator": (noise.oscillator_noise, (corner, folder / "oscillator_noise", code, vint, vp)),
        "detector":   (noise.detector_noise, (corner, folder / "detector_noise")),
    }


def ripple_jobs(corner, folder, code, vint):
    return {
        "pushing": (oscillator.pushing, (corner, folder / "pushing", code, vint, oscillator.V_P0)),
        "ripple":  (ripple.paths, (corner, folder / "ripple", 2, False)),
    }


def model_response(found):
    """Fast share and time constant of each input, from tuning_response()."""
    return {"kp_fast_share": found["vp"].share, "kp_bias_tau_s": found["vp"].tau_s,
            "ki_fast_share": found["vint"].share, "ki_bias_tau_s": found["vint"].tau_s}


def behavioural_response(found):
    """The same response as the behavioural oscillator's parameters (closedloop.RESPONSE)."""
    values = model_response(found)
    return {"share_p": values["kp_fast_share"], "tau_p": values["kp_bias_tau_s"],
            "share_i": values["ki_fast_share"], "tau_i": values["ki_bias_tau_s"]}


def loop_constants(surface, vint, found):
    """The loop constants of the model from the fit and the block runs."""
    kp, ki = full_swing_gains(surface, vint)
    pumps = found["pumps"]
    return {
        **model_response(found["response"]),
        "kp_hz_per_v":  kp,
        "ki_hz_per_v":  ki,
        "ip_a":         (pumps["p_up_a"] + pumps["p_dn_a"]) / 2,
        "ii_a":         (pumps["i_up_a"] + pumps["i_dn_a"]) / 2,
        "r_ohm":        found["filter"]["r_ohm"],
        "cp_f":         found["filter"]["cp_f"] + found["loads"]["c_vp"],
        "ci_f":         found["filter"]["ci_f"] + found["loads"]["c_vint"],
        "reset_s":      found["reset"],
        "loop_delay_s": found["delay"],
    }


def noise_sources(found):
    """The noise sources of the model from the block runs."""
    pumps, filtered, oscillator_noise, detector = found["pumps"], found["vp_noise"], found["oscillator"], found["detector"]
    return {
        "ip_noise_a_per_rthz":         math.sqrt(pumps["p_white_density"]),
        "ii_noise_a_per_rthz":         math.sqrt(pumps["i_white_density"]),
        "pump_flicker_corner_hz":      max(pumps["p_flicker_corner_hz"], pumps["i_flicker_corner_hz"]),
        "vp_noise_v_per_rthz":         math.sqrt(filtered[f"vp_density_{VP_NOISE_POINT}"]),
        "vgate_noise_v_per_rthz":      math.sqrt(filtered[f"vgate_density_{VP_NOISE_POINT}"]),
        "oscillator_noise_dbc_per_hz": tuple((offset, oscillator_noise[f"l_dbc_{label}"])
                                             for label, offset in NOISE_OFFSETS.items()),
        "detector_jitter_s":           detector["jitter_s"],
        "output_jitter_s":             math.sqrt(sum(detector[f"{net}_jitter_s"] ** 2 for net in OUTPUT_NETS)),
    }


def ripple_paths(found):
    """The ripple paths of the model from the block runs.

    The ripple run has every block on the rippled supply, so its output edge
    holds the divider, its common mode and the converter together, and the
    model's output share is that whole path. The runs that split it by block
    cost twice as much again and are left to ripple.paths with split.
    """
    paths = found["ripple"]
    return {
        "pushing_hz_per_v":            complex(found["pushing"]),
        "vdd_clk_per_vdd":             paths["vdd_clk"],
        "output_delay_s_per_v_clk":    0.0,
        "output_delay_s_per_v":        paths["output_total"],
        "feedback_delay_s_per_v_clk":  paths["feedback_total"] / paths["vdd_clk"],
        "divider_delay_s_per_v":       0.0,
        "vp_per_vdd":                  paths["vp"],
    }


def measured(corner, folder, with_noise=False, with_ripple=False, code=None, centre=None, with_lock_points=False,
             with_loaded=False):
    """Fit, band, lock vint, the model's parameter set and the raw block figures.

    with_loaded adds the gains with vp and vint loaded, which the small-start
    comparison takes. with_lock_points adds them and the central slopes about
    each lock point, which worst_lock_point needs.
    """
    code, surface, residual = fit_oscillator(corner, folder / "osc", code, centre)
    vint = oscillator.solve_vint(surface, oscillator.V_P0)
    jobs = loop_jobs(corner, folder, code, vint)
    with_loaded = with_loaded or with_lock_points
    if with_loaded:
        # among the longest runs, so it starts beside the twin pairs
        jobs = {"response": jobs.pop("response"),
                "loaded": (loaded.loaded_gains, (corner, folder / "loaded", code, vint)), **jobs}
    if with_lock_points:
        jobs["slopes"] = (lock_slopes, (corner, folder / "slopes", code))
    if with_noise:
        jobs.update(noise_jobs(corner, folder, code, vint))
    if with_ripple:
        jobs.update(ripple_jobs(corner, folder, code, vint))
    found = run_blocks(jobs)
    values = loop_constants(surface, vint, found)
    if with_noise:
        values.update(noise_sources(found))
    if with_ripple:
        values.update(ripple_paths(found))
    result = {"code": code, "surface": surface, "residual": residual, "vint": vint,
              "response": found["response"], "parameters": model.Parameters(**values), "found": found}
    if with_loaded:
        result["loaded"] = found["loaded"]
    if with_lock_points:
        result["slopes"] = found["slopes"]
    return result
