#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc.py : oscillator range, overlap, stress and gains
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import measure, oscillator, spice  # noqa: E402

VINT = (0.50, 0.85, 1.20)
VP = (0.70, 0.90, 1.10)
GRID = [(vint, vp) for vint in VINT for vp in VP]
CENTRE = (oscillator.V_I0, oscillator.V_P0)

# Frequency rises with both vint and vp, so these two points bound a code's
# range over the window. The whole grid at every code runs with --grid
# outside CI (make osc_grid).
WINDOW_ENDS = [(0.50, 0.70), (1.20, 1.10)]


def vp_rails(corner):
    """Stress points of the end codes with vp at ground and at vdd.

    Lock and wake transients take vp well outside the window. The pump's
    output stages are the only drivers of vp and sit between ground and vdd,
    so the rails bound every value the loop can reach.
    """
    return [(VINT[0], 0.0), (VINT[-1], corner.vdd)]


# ------------------------------------------------------------------------------
# Standard and sized runs side by side
# ------------------------------------------------------------------------------

COMPARED = (1, 31, 32, 62)


def compare(corner, folder):
    """Each compared code at both window ends, from rest with KICK and with a sized kick.

    The end codes run first for the kick scales, read as in the bench. The
    two kinds of run alternate in the pool, so both see the same load.
    """
    ends = (oscillator.CODES[0], oscillator.CODES[-1])
    settle = oscillator.SHORT_SETTLE
    sized = {"settle": oscillator.SIZED_SETTLE, "window": oscillator.SIZED_WINDOW}
    end_jobs, end_tables = oscillator.sweep_jobs(corner, ends, WINDOW_ENDS, prefix="end")
    spice.run_many(end_jobs, folder)
    scales = oscillator.kick_scales(folder, end_tables, settle)
    kicks = oscillator.by_code(scales)
    rates = oscillator.creep_rates(folder, end_tables[ends[0]])
    creeps = oscillator.creep_by_code(rates)

    standard_jobs, standard = oscillator.sweep_jobs(corner, COMPARED, WINDOW_ENDS, settle=settle, prefix="standard")
    sized_jobs, short = oscillator.sweep_jobs(corner, COMPARED, WINDOW_ENDS, kicks=kicks, prefix="sized", **sized)
    jobs = [(name, oscillator.counted(text)) for pair in zip(standard_jobs, sized_jobs) for name, text in pair]
    logs = dict(zip([name for name, _ in jobs], spice.run_many(jobs, folder)))
    before = oscillator.read_sweep(folder, standard, settle)
    after = oscillator.read_sweep(folder, short, rates=creeps, **sized)

    for code in ends:
        for index, scale in enumerate(scales[code]):
            print(f"kick_scale_{code}_{index} = {scale:.3f}")
    for index, rate in enumerate(rates):
        print(f"creep_0_{index}_mhz_per_ns = {rate / 1e15:.3f}")
    for code in COMPARED:
        for index in range(len(WINDOW_ENDS)):
            standard_counts = oscillator.run_counts(logs[f"standard_{code:02d}_{index}"])
            sized_counts = oscillator.run_counts(logs[f"sized_{code:02d}_{index}"])
            label = f"code_{code}_{index}"
            print(f"{label}_standard_mhz = {before[code][index] / 1e6:.2f}")
            print(f"{label}_sized_mhz = {after[code][index] / 1e6:.2f}")
            print(f"{label}_shift_mhz = {(after[code][index] - before[code][index]) / 1e6:+.2f}")
            print(f"{label}_timepoints = {standard_counts[0]} {sized_counts[0]}")
            print(f"{label}_iterations = {standard_counts[1]} {sized_counts[1]}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", action="store_true", help="every code at every grid point")
    parser.add_argument("--compare", action="store_true", help="standard and sized runs of some codes")
    arguments = parser.parse_args()

    corner = spice.Corner()
    if arguments.compare:
        compare(corner, corner.folder / "compare")
        spice.print_cpu()
        return

    folder = corner.folder / "osc"
    ends = (oscillator.CODES[0], oscillator.CODES[-1])
    points = GRID if arguments.grid else WINDOW_ENDS
    devices = oscillator.stress_devices(corner)
    nodes = oscillator.stress_nodes(devices)

    # end codes from rest, at the window ends and at the vp rails
    settle = oscillator.SHORT_SETTLE
    end_jobs, end_tables = oscillator.sweep_jobs(corner, ends, points, probed=ends, nodes=nodes, settle=settle)
    rail_jobs, rail_tables = oscillator.sweep_jobs(corner, ends, vp_rails(corner), probed=ends, nodes=nodes,
                                                   prefix="vprail")
    spice.run_many(rail_jobs + end_jobs, folder)
    kicks = oscillator.by_code(oscillator.kick_scales(folder, end_tables, settle))
    creeps = oscillator.creep_by_code(oscillator.creep_rates(folder, end_tables[ends[0]]))

    # every other code with a sized kick, read early and moved to the end codes' read time
    inner = [code for code in oscillator.CODES if code not in ends]
    sized = {"settle": oscillator.SIZED_SETTLE, "window": oscillator.SIZED_WINDOW}
    jobs, inner_tables = oscillator.sweep_jobs(corner, inner, points, kicks=kicks, **sized)
    spice.run_many(jobs, folder)
    found = oscillator.read_sweep(folder, end_tables, settle)
    found.update(oscillator.read_sweep(folder, inner_tables, rates=creeps, **sized))
    found = {code: found[code] for code in oscillator.CODES}
    ranges = {code: (min(values), max(values)) for code, values in found.items()}

    # A rail point counts only while the oscillator runs, so its swing is checked.
    oscillator.read_sweep(folder, rail_tables, settle)

    # code nearest 4.0 GHz: grid, bare and start-up; pushing belongs to the model bench
    middle = {code: (low * high) ** 0.5 for code, (low, high) in ranges.items()}
    nearest = min(middle, key=lambda code: abs(middle[code] - oscillator.TARGET))
    centre = folder / "centre"

    # The sweep has already run the grid's two window ends at this code.
    values = {point: value for point, value in zip(points, found[nearest]) if point in GRID}
    pending = [point for point in GRID if point not in values]
    startup_name, startup_text = oscillator.startup_job(corner, nearest, *CENTRE, probes=nodes)

    def mean_kick(code, index):
        return kicks(code)

    def mean_creep(code, index):
        return creeps(code)

    unloaded = {"settle": oscillator.UNLOADED_SETTLE, "window": oscillator.SIZED_WINDOW}
    grid_jobs, grid_tables = oscillator.sweep_jobs(corner, [nearest], pending, kicks=mean_kick, **sized)
    bare_jobs, bare_tables = oscillator.sweep_jobs(corner, [nearest], [CENTRE], loaded=False, kicks=mean_kick,
                                                   **unloaded)
    spice.run_many([(startup_name, startup_text)] + grid_jobs + bare_jobs, centre)

    values.update(zip(pending, oscillator.read_sweep(centre, grid_tables, rates=mean_creep, **sized)[nearest]))
    bare = oscillator.read_sweep(centre, bare_tables, **unloaded)[nearest][0]
    kp = (values[(0.85, 1.10)] - values[(0.85, 0.70)]) / 0.40
    ki = (values[(1.20, 0.90)] - values[(0.50, 0.90)]) / 0.70
    every = [value for values_of_code in found.values() for value in values_of_code] + list(values.values())
    startup = oscillator.read_startup(centre, startup_name)

    # stress over the end codes and the start-up, each from time zero
    window_margin = oscillator.stress(folder, [table for code in ends for table in end_tables[code]], devices)
    rail_margin = oscillator.stress(folder, [table for code in ends for table in rail_tables[code]], devices)
    startup_margin = oscillator.stress(centre, [f"{startup_name}.txt"], devices)
    margin, device = min(window_margin, rail_margin, startup_margin, key=lambda pair: pair[0])
    low_rail, high_rail = vp_rails(corner)

    print(f"f_low_ghz = {min(every) / 1e9:.5f}")
    print(f"f_high_ghz = {max(every) / 1e9:.5f}")
    print(f"overlap_pct = {measure.code_overlap(ranges):.2f}")
    print(f"stress_margin_v = {margin:.4f}")
    print(f"stress device {device}")
    print(f"# stress margin {window_margin[0]:.4f} V in the window, {rail_margin[0]:.4f} V with vp at "
          f"{low_rail[1]:.2f} V and {high_rail[1]:.2f} V ({rail_margin[1]}), {startup_margin[0]:.4f} V at start-up")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"centre_code = {nearest}")
    print(f"centre_f_ghz = {values[CENTRE] / 1e9:.5f}")
    print(f"load_pull_mhz = {(values[CENTRE] - bare) / 1e6:.2f}")
    print(f"startup_ns = {startup * 1e9:.2f}")
    for code in oscillator.CODES:
        print(f"code_{code}_low_ghz = {ranges[code][0] / 1e9:.5f}")
        print(f"code_{code}_high_ghz = {ranges[code][1] / 1e9:.5f}")
    spice.print_cpu()


if __name__ == "__main__":
    main()
