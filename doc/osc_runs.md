# Oscillator bench runs

## 1. Runs

Every run of the osc bench is a transient of the oscillator with its bias and, unless noted, the divider, rail and converters that load it. A run starts from its own operating point with a 0.4 pC kick across the drains, except the start-up run, which is enabled at 2 ns and grows from the noise of the tank's loss. Each run is a separate ngspice process with a 5 ps step ceiling. A frequency is the mean over the rising crossings of the differential drain voltage in a 2 ns window, and it is taken only where the swing stays above 1.0 V and moves by less than 2 % between the halves of the window.

The runs of one corner are listed below.

| Runs | Codes | Points | Length | Frequency read |
|---|---|---|---|---|
| Window ends | 1 to 62 | vint 0.50 V, vp 0.70 V and vint 1.20 V, vp 1.10 V | 5 ns | 3 ns to 5 ns |
| Window ends, stress | 0 and 63 | as above | 6 ns | 3 ns to 5 ns |
| vp rails, stress | 0 and 63 | vint 0.50 V, vp 0 V and vint 1.20 V, vp at vdd | 6 ns | swing check only |
| Inner grid points | nearest 4.0 GHz | the seven points of the 3 by 3 grid not at a window end | 5 ns | 3 ns to 5 ns |
| Unloaded | nearest 4.0 GHz | vint 0.85 V, vp 0.90 V | 5 ns | 3 ns to 5 ns |
| Start-up | nearest 4.0 GHz | vint 0.85 V, vp 0.90 V | 62 ns | none |

The stress margin is the least over the whole of every stress run and the start-up run, each from time zero. With `--grid` every code runs at all nine grid points, read from 3 ns.

## 2. Time step

The step ceiling was compared on one window-end run at tt (code 0, vint 0.50 V, vp 0.70 V, read from 4 ns to 6 ns).

| Step ceiling | Frequency, MHz | CPU, s |
|---|---|---|
| 2.5 ps | 4120.04 | 27.2 |
| 5 ps | 4118.48 | 11.4 |
| 7.5 ps | 4116.90 | 12.1 |
| 10 ps | 4116.76 | 13.8 |

Above 5 ps the truncation error sets the step, so a larger ceiling saves no CPU and reads lower. The 5 ps ceiling is kept. Note that it reads 1.56 MHz below the 2.5 ps run, an offset shared by neighbouring codes, which therefore leaves the overlap and the gains unchanged.

## 3. Read window

The frequency runs were shortened by opening the window at 3 ns instead of 4 ns. The shift of a read against the read from 4 ns on the same run is given below for each settle tried.

| Corner, runs | From 2 ns, MHz | From 3 ns, MHz |
|---|---|---|
| tt, all 128 window-end runs | -0.48 to +0.34 | -0.24 to +0.16 |
| ss, code 63, both window ends | swing still growing, +1.66 | +0.16 to +0.32 |
| ss_cold, code 63, vint 0.50 V, vp 0.70 V | -0.19 | -0.10 |
| ff, code 63, vint 0.50 V, vp 0.70 V | -0.22 | -0.10 |
| ss_cold, code 0, vp at 0 V and at vdd | -1.33 to -1.64 | -0.64 to -0.73 |
| ff, code 0, vp at 0 V and at vdd | -1.18 to -1.60 | -0.56 to -0.81 |

At ss and code 63 the loop gain is lowest, and the swing grew by 2.9 % between 2 ns and 4 ns. At code 0 the frequency creeps up by up to 0.8 MHz a ns at ff and ss_cold, because the mean of every off bank node settles through 240 kohm. The read from 4 ns is therefore not settled either.

Starting the off bank nodes with `.ic` at the levels that a running code 0 had at 2 ns was tried at tt and rejected. It left code 1 within 0.18 MHz and code 32 within 0.24 MHz of the read from 4 ns, but moved code 31 by +1.87 MHz, because the level of an off node depends on the code. A full restart with `uic` from a stored state was also rejected, because `.ic` cannot set the internal body nodes of the PDK's transistors and the run then crawled at minute steps.

## 4. Stress at the vp rails

The lock transient drives vp from 0.68 V to 1.6 V, and a wake swings it by 0.43 V, both outside the 0.70 V to 1.10 V of the tuning window. The output stages of the pump are the only drivers of vp and sit between ground and vdd, so the end codes are also run from rest with vp at 0 V (vint 0.50 V) and at the corner's vdd (vint 1.20 V). These runs enter the stress margin, and each must show a running oscillator.

The least margins of the rail runs are given below. The tt and ss_cold figures come from the whole bench, the others from single rail runs of the end codes (at ff code 63 with vp at vdd was not among them).

| Corner | Margin, V | Device |
|---|---|---|
| tt | 0.142 | xvco.xg5, band5 to r5 |
| ss | 0.236 | xvco.xg5, band5 to r5 |
| ff | 0.052 | xvco.xg5, band5 to r5 |
| ss_cold | 0.230 | xvco.xg5, band5 to r5 |

The varactor on vp is not the limiting device. At tt and code 0 with vp at 0 V it sees at most 1.58 V against its 2.0 V rating.

## 5. CPU and figures

The whole bench was run with two workers before and after the change, on a machine shared with other runs (load average 12 to 16 on eight cores). The CPU figure is the bench's own `cpu_s`, which includes every ngspice run it reaped. A 6 ns window-end run took 14.1 CPU-s on average before and a 5 ns run 12.5 CPU-s after, of which about 2 s is spent reading and expanding the netlist. The same 6 ns end-code runs took 12.4 CPU-s in the first run and 16.4 CPU-s in the second, so the load alone moves these figures by about 20 %.

| Corner | Before, CPU-s | After, CPU-s |
|---|---|---|
| tt | 2157 | 2049 |
| ss_cold | 1668 | 1928 |

At ss_cold the run after the change took more CPU than the run before it, so at this load the saving of the shorter runs (a sixth of each transient) is not visible in the totals.

The figures of the runs are compared below. The 128 code figures moved by -0.24 MHz to +0.16 MHz at tt, and by -0.76 MHz to -0.07 MHz at ss_cold (mean -0.32 MHz), where the fast codes still drift upward after 3 ns.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| f_low_ghz | 3.52910 | 3.52914 | 3.69938 | 3.69929 |
| f_high_ghz | 4.23638 | 4.23618 | 4.36548 | 4.36479 |
| overlap_pct | 89.15 | 89.16 | 90.15 | 90.15 |
| stress_margin_v | 0.1380 | 0.1380 | 0.2260 | 0.2260 |
| kp_mhz_per_v | 105.23 | 105.23 | 93.88 | 93.81 |
| ki_mhz_per_v | 87.73 | 87.71 | 79.03 | 78.91 |
| centre_f_ghz | 3.98067 | 3.98063 | 3.98624 | 3.98597 |
| load_pull_mhz | -113.16 | -113.20 | -100.56 | -100.63 |
| startup_ns | 31.66 | 31.66 | 32.91 | 32.91 |

## 6. Whole grid

`make osc_grid` runs `benches/osc.py --grid` at tt, ss, ff and ss_cold through `benches/osc_grid.toml`, one corner after the other, into `build/runs/osc_grid`. The bench keeps its name there, so the oscillator rows are judged on the whole grid.
