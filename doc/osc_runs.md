# Oscillator bench runs

## 1. Runs

Every run of the osc bench is a transient of the oscillator with its bias and, unless noted, the divider, rail and converters that load it. Each run is a separate ngspice process with a 5 ps step ceiling. A run starts from its own operating point with a current pulse across the drains, except the start-up run, which is enabled at 2 ns and grows from the noise of the tank's loss.

The end codes (0 and 63) run first, from rest with the standard kick of 2 mA for 200 ps (0.4 pC), and their stress is read over the whole run. These runs also size the kick of every other run (section 2) and give the creep of the frequency (section 3). Every other loaded run starts near its own swing, stops at 3.5 ns and reads its frequency from 2 ns, referred to 4 ns.

A frequency is the mean over the rising crossings of the differential drain voltage in the window. It is taken only where the swing stays above 1.0 V and moves by less than 2 % between the halves of the window.

The runs of one corner are listed below.

| Runs | Codes | Points | Kick | Length | Frequency read |
|---|---|---|---|---|---|
| Window ends | 1 to 62 | vint 0.50 V, vp 0.70 V and vint 1.20 V, vp 1.10 V | sized | 3.5 ns | 2 ns to 3.5 ns, referred to 4 ns |
| Window ends, stress | 0 and 63 | as above | standard | 6 ns | 3 ns to 5 ns |
| vp rails, stress | 0 and 63 | vint 0.50 V, vp 0 V and vint 1.20 V, vp at vdd | standard | 6 ns | swing check only |
| Inner grid points | nearest 4.0 GHz | the seven points of the 3 by 3 grid not at a window end | sized | 3.5 ns | 2 ns to 3.5 ns, referred to 4 ns |
| Unloaded | nearest 4.0 GHz | vint 0.85 V, vp 0.90 V | sized | 4 ns | 2.5 ns to 4 ns |
| Start-up | nearest 4.0 GHz | vint 0.85 V, vp 0.90 V | none | 62 ns | none |

The stress margin is the least over the whole of every stress run and the start-up run, each from time zero. With `--grid` every code runs at all nine grid points, and the end codes run from rest at each of them.

## 2. Kick sizing

The standard kick leaves the first whole cycle after it (from 220 ps) well short of the steady swing, by a factor that depends on the corner. Each end-code run at a window end gives the ratio of its steady swing (3 ns to 5 ns) to the swing of that first cycle. A code between the end codes is kicked with 2 mA times this ratio, interpolated linearly in code at the same window end. The inner grid points and the unloaded run take the mean of the two window ends.

The ratios printed by `osc.py --compare` (section 6) are given below.

| Corner | Code 0, low end | Code 0, high end | Code 63, low end | Code 63, high end |
|---|---|---|---|---|
| tt | 1.623 | 1.561 | 2.044 | 2.006 |
| ss | 2.995 | 2.740 | 2.930 | 2.871 |
| ff | 1.230 | 1.210 | 1.554 | 1.534 |
| ss_cold | 1.258 | 1.233 | 1.594 | 1.550 |

The response to a larger kick is not linear, so the sized runs still start below their swing. At ss, code 62 at the low window end starts near 1.0 V and reaches 1.24 V at 2 ns against a steady 1.26 V. This was seen in `build/runs/osc_compare4_ss`, made at commit 897fcda, whose sized runs ran to 4 ns. Referred to 4 ns, its read from 1.5 ns was 1.22 MHz above the standard run (1.34 MHz at the high window end), and its read from 2 ns was 0.05 MHz above it (0.28 MHz). The read therefore opens at 2 ns.

## 3. Creep and read time

Once the swing is steady, the frequency still rises at a nearly constant rate for the whole run, because the mean of every off bank node settles through 240 kohm. The rate is largest at code 0, where every bank is off, and at the cold corners. A read therefore depends on where its window sits, and the runs of the end codes, read from 3 ns to 5 ns, set the reference time of 4 ns.

The creep of code 0 is fitted from 3 ns to 6 ns of its window-end runs, as a parabola through the count of rising crossings. A sized run at code c is read over its window and moved to 4 ns at that rate times (63 - c)/63, the share of bank units that are off. The distance moved is from the middle of the first and last crossing in the window to 4 ns, about 1.25 ns. Code 63 is taken to have no creep, because at ss its swing still settles over the fit and reads as a creep of -0.40 MHz a ns at the low window end (end runs of `build/runs/osc_compare_ss`). At tt code 63 shows -0.11 to -0.14 MHz a ns, which the model leaves out. The reads at tt therefore sit 0.1 MHz to 0.23 MHz above the standard reads over the upper half of the codes (section 7).

The creep of code 0 at each corner, as printed by `osc.py --compare`, is given below.

| Corner | Low window end, MHz/ns | High window end, MHz/ns |
|---|---|---|
| tt | 0.120 | 0.222 |
| ss | -0.038 | -0.012 |
| ff | 0.484 | 0.598 |
| ss_cold | 0.579 | 0.739 |

The scaling by the bank units that are off was checked on the 124 window-end runs of codes 1 to 62 in `build/runs/old_osc_sscold` (standard kick, 5 ns). A fit of each run's own creep from 2 ns to its end lay within -0.13 to +0.05 MHz a ns of the scaled rate of code 0 (0.58 and 0.74 MHz a ns at the two window ends).

The shift of a read against the read from 3 ns to 5 ns of the same run is given below, for the same 124 runs at ss_cold.

| Read | Shift, MHz |
|---|---|
| 1.5 ns to 3 ns, as it stands | -1.32 to -0.07 |
| 2 ns to 3.5 ns, as it stands | -0.96 to -0.06 |
| 2.5 ns to 4 ns, as it stands | -0.52 to 0.00 |
| 1.5 ns to 3 ns, referred to 4 ns | -0.19 to +0.19 |
| 2 ns to 3.5 ns, referred to 4 ns | -0.06 to +0.17 |

Without the referral a read would have to end at 4 ns, and the runs would save only a fifth of their timepoints. A line fitted to each run's own cycle frequencies and extrapolated to 4 ns was also tried on the tables of whole-bench runs at tt and ff. It was rejected because it scattered by up to 1.6 MHz at tt, where the swing settles over the first 2 ns.

Starting the off bank nodes with `.ic` at the levels that a running code 0 had at 2 ns was tried at tt and rejected. It left code 1 within 0.18 MHz and code 32 within 0.24 MHz of the read from 4 ns, but moved code 31 by +1.87 MHz, because the level of an off node depends on the code. A full restart with `uic` from a stored state was also rejected, because `.ic` cannot set the internal body nodes of the PDK's transistors and the run then crawled at minute steps.

## 4. Time step

The step ceiling was compared on one window-end run at tt (code 0, vint 0.50 V, vp 0.70 V, read from 4 ns to 6 ns).

| Step ceiling | Frequency, MHz | CPU, s |
|---|---|---|
| 2.5 ps | 4120.04 | 27.2 |
| 5 ps | 4118.48 | 11.4 |
| 7.5 ps | 4116.90 | 12.1 |
| 10 ps | 4116.76 | 13.8 |

Above 5 ps the truncation error sets the step, so a larger ceiling saves no CPU and reads lower. The 5 ps ceiling is kept, and the shorter runs did not change it. Note that it reads 1.56 MHz below the 2.5 ps run, an offset shared by neighbouring codes, which therefore leaves the overlap and the gains unchanged.

A run of 5 ns costs about 1065 timepoints and 3.35 Newton iterations a timepoint, and about 2 s of its CPU goes to reading and expanding the netlist. The device evaluation takes most of the rest, so the CPU of a run follows its simulated time.

## 5. Stress at the vp rails

The lock transient drives vp from 0.68 V to 1.6 V, and a wake swings it by 0.43 V, both outside the 0.70 V to 1.10 V of the tuning window. The output stages of the pump are the only drivers of vp and sit between ground and vdd, so the end codes are also run from rest with vp at 0 V (vint 0.50 V) and at the corner's vdd (vint 1.20 V). These runs enter the stress margin, and each must show a running oscillator.

The least margins of the rail runs are given below. The tt and ss_cold figures come from the whole bench, the others from single rail runs of the end codes (at ff code 63 with vp at vdd was not among them).

| Corner | Margin, V | Device |
|---|---|---|
| tt | 0.142 | xvco.xg5, band5 to r5 |
| ss | 0.236 | xvco.xg5, band5 to r5 |
| ff | 0.052 | xvco.xg5, band5 to r5 |
| ss_cold | 0.230 | xvco.xg5, band5 to r5 |

The varactor on vp is not the limiting device. At tt and code 0 with vp at 0 V it sees at most 1.58 V against its 2.0 V rating.

## 6. Standard and sized runs

`osc.py --compare` runs codes 1, 31, 32 and 62 at both window ends twice, once from rest with the standard kick for 5 ns (read from 3 ns to 5 ns) and once as the bench now runs them. The two kinds alternate in the pool, so both see the same load. Each deck ends with `rusage all`, so ngspice's own counts are printed.

```
PLLBENCH_WORKERS=3 signoff sim benches/osc_compare.toml osc_compare --corner CORNER --out build/runs/osc_compare_CORNER -j 1
```

The runs at each corner are compared below. The shift is the sized read less the standard read, and the counts and CPU are summed over the eight runs of each kind.

| Corner, run folder | Shift, MHz | Timepoints, standard / sized | Iterations, standard / sized | CPU, standard / sized, s |
|---|---|---|---|---|
| tt, `build/runs/osc_compare_tt` | +0.01 to +0.20 | 8599 / 6056 | 28426 / 19970 | 103.1 / 71.5 |
| ss, `build/runs/osc_compare_ss` | +0.01 to +0.28 | 8311 / 5909 | 26756 / 19174 | 112.4 / 86.6 |
| ff, `build/runs/osc_compare_ff` | -0.13 to +0.08 | 9843 / 6892 | 32659 / 22754 | 138.2 / 101.0 |
| ss_cold, `build/runs/osc_compare_ss_cold` | -0.06 to +0.16 | 8741 / 6156 | 29186 / 20461 | 89.8 / 69.6 |

## 7. Whole bench

The whole bench was run at tt and at ss_cold, first unchanged and then as it now stands, with three workers on a machine shared with other runs. The load changed between the runs (load average about 1 to 10 on eight cores), so ngspice's counts compare the runs better than the CPU figures. The CPU figure is the bench's own `cpu_s`, which includes every ngspice run it reaped.

The figures of the runs are compared below.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| f_low_ghz | 3.50498 | 3.50498 | 3.67513 | 3.67513 |
| f_high_ghz | 4.21041 | 4.21041 | 4.33636 | 4.33636 |
| overlap_pct | 90.53 | 90.53 | 91.14 | 91.15 |
| stress_margin_v | 0.1380 | 0.1380 | 0.2260 | 0.2260 |
| kp_mhz_per_v | 106.39 | 106.29 | 94.57 | 94.55 |
| ki_mhz_per_v | 108.63 | 108.58 | 92.50 | 92.47 |
| centre_code | 12 | 12 | 27 | 27 |
| centre_f_ghz | 3.99384 | 3.99395 | 3.99433 | 3.99451 |
| load_pull_mhz | -114.60 | -114.54 | -101.66 | -101.36 |
| startup_ns | 31.36 | 31.36 | 32.87 | 32.87 |
| cpu_s | 1931.1 | 1613.9 | 2003.1 | 1543.9 |

The runs are in `build/runs/old_osc_tt`, `build/runs/new_osc_tt`, `build/runs/old_osc_sscold` and `build/runs/new_osc_sscold`. The 124 code figures of codes 1 to 62 moved as given below. Codes 0 and 63 come from the same runs as before and did not move.

| Corner | Code figures, MHz | Timepoints of a sized run, before / after | CPU of the frequency runs, before / after, s |
|---|---|---|---|
| tt | -0.02 to +0.23 | 1037 / 733 | 1431 / 1221 |
| ss_cold | -0.06 to +0.18 | 1048 / 739 | 1608 / 1158 |

A sized run takes 29 % fewer timepoints than a run of 5 ns, and its Newton iterations fall by the same share. About 2 s of each run does not depend on its length, so its CPU falls by 22 % to 31 % when both kinds run side by side (section 6). The runs that are not sized (end codes, vp rails and start-up) are as before, so the bench as a whole saves less.

## 8. Whole grid

`make osc_grid` runs `benches/osc.py --grid` at tt, ss, ff and ss_cold through `benches/osc_grid.toml` into `build/runs/osc_grid`, with `GRID_JOBS` corners side by side. The bench keeps its name there, so the oscillator rows are judged on the whole grid.

`make osc_grid GRID_WORKERS=4 GRID_JOBS=4` ran every code at all nine grid points at the four corners on commit b19c804, whose circuits are those of the CI run of commit e7aadd9 and whose benches differ from it by a refactor of the window-edge reads only (four corners side by side in four ngspice slots). The table gives the rows it printed.

| Row | Limit | Worst | Corner | Range over the corners |
|---|---|---|---|---|
| Lowest frequency | at most 3.9 GHz | 3.6751 GHz | ss_cold | 3.4423 to 3.6751 GHz |
| Highest frequency | at least 4.1 GHz | 4.1981 GHz | ss | 4.1981 to 4.3364 GHz |
| Code overlap | at least 20 % | 87.3 % | ss | 87.3 to 91.67 % |
| Device stress margin | at least 0 V | 0.0469 V | ff | 0.0469 to 0.2292 V |

Each worst equals that of the sign-off bench in the CI run of commit e7aadd9, which reads the window's two ends only, so no inner grid point gives a worse figure at these corners. The grid took 4551, 4305, 4884 and 4660 CPU-s at tt, ss, ff and ss_cold.
