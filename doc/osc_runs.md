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

The creep is not the off bank nodes settling through their bias resistors. On the varactor bias of commit 46fb8d9, code 0 at ss_cold (vint 0.50 V, vp 0.70 V, read from 3 ns to 8 ns) crept by 0.398 MHz a ns with the bank on 240 kohm and by 0.392 MHz a ns on 14 kohm, and by 0.400 and 0.399 MHz a ns with ct_g or ct_ref tied almost straight to vdd. The same run of commit 3e8fdc0 crept by 0.495 MHz a ns. A 30 ns run of code 0 on commit 46fb8d9 showed the creep falling from 0.42 MHz a ns at 3 ns to 0.07 MHz a ns at 27 ns, about 5 MHz in all with a time constant near 10 ns, so the 14 kohm bank bias was kept for the drift after start (section 10) and not for the reads. These were scratch runs of `oscillator.deck` (schematic).

Runs of 200 ns of code 0 at the low window end (vint 0.50 V, vp 0.70 V, 5 ps ceiling) show where the creep ends, on the circuits of commit 72122ce. The frequency over 4 ns windows rose above the read from 3 ns to 5 ns as given below, with a time constant near 12 ns, and the swing moved by less than 2 % from 4 ns to 190 ns.

| Time after the kick | tt, MHz | ss_cold, MHz |
|---|---|---|
| 10 ns | +0.85 | +3.43 |
| 20 ns | +1.58 | +6.44 |
| 40 ns | +2.04 | +8.34 |
| 60 ns | +2.14 | +8.70 |
| 100 ns | +2.17 | +8.80 |
| 190 ns | +2.17 | +8.89 |

Every code figure of the bench is therefore the frequency 4 ns after a kick, not the settled one. At code 0 it lies 2.2 MHz (tt) and 8.9 MHz (ss_cold) below the settled frequency, and at other codes by about the share of bank units that are off. The osc rows keep far larger margins in the CI run of commit 72122ce (lowest frequency 3.46 GHz to 3.69 GHz against at most 3.90 GHz, highest 4.21 GHz to 4.36 GHz against at least 4.10 GHz, overlap at least 86.8 % against 20 %), and the loop benches solve vint again on their own top-level decks. These were scratch runs of the bench's code 0 deck (schematic).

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

The same comparison on the circuits of commit 72122ce, read from 3 ns to 5 ns, is given below.

| Step ceiling | tt, MHz | ss_cold, MHz |
|---|---|---|
| 1.25 ps | 4101.80 | 4239.32 |
| 2.5 ps | 4101.06 | 4238.70 |
| 5 ps | 4098.56 | 4237.01 |

Each halving of the step moved the read by 2.50 MHz and then 0.74 MHz at tt, and by 1.69 MHz and 0.62 MHz at ss_cold, close to the second-order convergence of the trapezoidal rule. Extrapolated from the three steps, the 5 ps read lies about 3.5 MHz (tt) and 2.7 MHz (ss_cold) below the converged frequency, well inside the margins of the osc rows given in section 3.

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

## 9. Tuning response

The varactors' coupled nodes return to vgl, a buffered copy of vgate, through 3.7 kohm, and the second integral group to vlow, from a buffer of its own ("vco: tuning gain a doublet inside the loop's band"). A step of vp or vint therefore reaches its varactor in full within about 10 ns, well above the loop's crossover near 4 MHz.

AC runs at the operating point of the code nearest 4.0 GHz (vint 0.85 V, vp 0.90 V) give the share of a tuning step that lies across each varactor group. The table gives the share at 4 MHz in parts of the share at 10 kHz with its phase, and the time constant of a single doublet fitted from 0.1 MHz to 100 MHz, on commit 46fb8d9 (scratch decks around the osc bench's loaded stage, schematic). The same runs on commit 3e8fdc0 gave 0.63, 0.61 and 0.77 at tt with 5.0, 6.5 and 5.6 degrees of lag, and fitted time constants of 210 ns to 250 ns.

| Corner, code | vp | Integral group A | Integral group B | Time constants, ns |
|---|---|---|---|---|
| tt, 12 | 0.992, -2.9 degrees | 0.993, -2.7 degrees | 0.993, -1.7 degrees | 6.3, 5.6, 8.0 |
| ss, 13 | 0.991, -2.4 degrees | 0.992, -2.3 degrees | 0.991, -1.7 degrees | 6.7, 6.0, 10.1 |
| ff, 18 | 0.994, -3.0 degrees | 0.995, -2.7 degrees | 0.994, -1.7 degrees | 5.4, 4.8, 7.6 |
| ss_cold, 27 | 0.996, -2.1 degrees | 0.997, -2.0 degrees | 0.996, -1.2 degrees | 4.3, 4.0, 7.9 |

Twin transients at tt (code 12, the oscillator running, a 20 mV step against a run without it) give the gain in time. A vp step read 77 MHz/V from 1 ns to 3 ns after it and 99.5 MHz/V from 35 ns to 50 ns, and a fitted doublet (fast share 0.72, 8.0 ns) leaves 0.991 of the settled gain and 3.1 degrees of lag at 4 MHz. A vint step read 104 MHz/V at first and 130 MHz/V settled (fast share 0.76, 9.3 ns, 0.989 and 3.1 degrees at 4 MHz). The time constants in the running oscillator are longer than at the operating point, because the varactors' mean capacitance under the swing is larger.

## 10. Drift after start

A run from the standby state (bias on, vco_en low, vco_en rising through 200 ohm) gives the frequency after a wake. `pllbench.startdrift` runs the loaded oscillator for 200 ns after the enable, with the tank's noise for the first 45 ns, reads the frequency in 2 ns bins from the first cycle over the 1.0 V floor, and takes the last 50 ns as the settled value. It fails unless the frequency moves by less than 1 MHz/us and each slow bias node (ct_g, ct_d, ct_ref, vgl, vlow and the tail gate) by less than 5 mV/us over those 50 ns, and it then holds the offset at zero to 2 us. The run was 150 ns with a 30 ns tail until commit 52b0b5f, and the figures below come from such runs. One call took 353 CPU-s at tt and 125 C and 388 CPU-s at ss_cold and 125 C on the shared machine, above the 300 CPU-s aimed at.

The runs below are at vint 0.85 V and vp 0.90 V, schematic, and each offset is taken against the frequency at the end of its run. The 0.8 us and 1 us runs are scratch decks of the same stage with a small kick every 4 ns up to 40 ns.

| Run | Commit | Offset at 60 ns, MHz | Offset at 100 ns, MHz | Later |
|---|---|---|---|---|
| tt, code 12, 1 us | 3e8fdc0 | +14.2 | +12.4 | 3991.3 MHz at 1 us, still falling by 4.2 MHz/us |
| tt, code 12, 0.8 us | 46fb8d9 | -3.0 | -0.03 | 3994.90 MHz at 795 ns, within 0.11 MHz of it from 100 ns on |
| tt at 125 C, code 12, startdrift | 260f154 | -0.26 | -0.11 | at most 0.11 MHz from 100 ns |
| ss_cold at 125 C, code 27, startdrift | 3d69da1 | -0.32 | +0.01 | at most 0.06 MHz from 100 ns |
| ss_cold, code 27, startdrift | 3d69da1 | -6.1 | -0.18 | refused: ct_g still rose by 11.8 mV/us from 120 ns to 150 ns |
| tt, code 12, vco_enable deck (unloaded) | 3d69da1 | | -0.17 | -0.10 to -0.30 MHz from 200 ns to 700 ns against 1 us, within the 0.1 MHz resolution of its 16-cycle reads |

At ss_cold and -40 C the wake bypass opens about 80 ns after the enable, earlier than at the other corners because the delay's resistor and capacitor are both at their low corner. ct_ref was then still 0.9 mV under vdd, ct_g rose by 0.7 mV over the last 40 ns, and the frequency by 0.08 MHz. The reader refuses that run, so the drift beyond 150 ns at ss_cold and -40 C is not shown, and the relock corners at 125 C are the ones it covers. A longer bypass delay would cover it, at the cost of a longer run in the reader.

In the run of commit 3e8fdc0 vlow dipped by 27 mV, lowest at 123 ns. On commit 46fb8d9 it dipped by 2.9 mV at 17 ns, before the swing had grown, and was back within 0.5 mV by 60 ns; the vco_enable deck read a dip of 2.8 mV and 0.02 mV of change at 1 us.

`benches/vco_enable.sp` runs the oscillator for 1.07 us after its enable and prints the frequency from 50 ns to 1 us, vlow's dip and rise, the wake time and the stop. `signoff sim benches/vco_enable.toml vco_enable --corner tt` ran it on commit 3d69da1 in about 15 minutes (run folder `enable_tt`), with a wake time of 30.9 ns and a swing of 1.557 V. In standby the oscillator now draws 289 uA, most of it the two bias buffers, which stay on so that vgl and vlow do not move on a wake.

## 11. Sign-off corners on the new varactor bias

`PLLBENCH_WORKERS=2 signoff sim signoff/ticfold.toml osc --corner X --out osc_X` ran the bench at each corner, tt on commit 46fb8d9, ss on 260f154 and ff and ss_cold on 3d69da1 (schematic). The circuits of those commits differ only in the wake bypass's delay resistor, which no osc run sees, because the start-up run ends before the bypass opens. The table compares the figures with the CI run of commit e7aadd9.

| Figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| f_low_ghz | 3.5065 (3.505) | 3.4456 (3.442) | 3.6055 (3.603) | 3.6762 (3.675) |
| f_high_ghz | 4.2050 (4.210) | 4.1976 (4.198) | 4.2435 (4.245) | 4.3330 (4.336) |
| overlap_pct | 89.12 (90.5) | 87.51 (87.3) | 88.87 (91.7) | 88.77 (91.2) |
| stress_margin_v | 0.1197 (0.138) | 0.2077 (0.229) | 0.0323 (0.047) | 0.2108 (0.226) |
| kp_mhz_per_v | 87.38 (106.3) | 100.42 (104.2) | 68.47 (86.5) | 80.19 (94.6) |
| ki_mhz_per_v | 103.15 (108.6) | 99.53 (100.4) | 99.90 (110.0) | 86.26 (92.5) |
| centre_code | 12 | 10 | 18 | 27 |
| cpu_s | 1451 | 1363 | 1576 | 1562 |

Every row is met. The least stress margin is now set at start-up by the bypass gate's NAND (`xvco.xwnn1`, vss to byb), whose output the enable's edge kicks over the rail as it did en_b, and is 0.032 V at ff.

The settled gains fell, Kp by 4 % at ss to 21 % at ff. The 3.7 kohm coupled-node resistors and the 14 kohm bank bias lower the swing (4.3 % at ff, code 0, top of the window, 1.4 % at ss, scratch runs), and at ff the varactors sit furthest up the flat tail of their C-V curve, where a smaller swing reaches less of the steep part. The loop sees the whole of the new gain at its crossover, where it saw 0.56 to 0.70 of the old one, but the model bench takes the settled gain, so its bandwidth at ff falls with Kp.
