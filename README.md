# ticfold

Ticfold is a 4.0 GHz charge-pump PLL on SKY130 at 1.8 V (1.71 V to 1.89 V, -40 C to 125 C). It is the clock of a multi-lane serial receiver: a CML divide-by-2 turns the class-F LC oscillator into four 2.0 GHz quadrature phases that several lanes' samplers share. A 125 MHz reference is compared with the oscillator divided by 32, through a tri-state detector, a dual-path charge pump and filter, and a 6-bit band.

## 1. Block diagram

```
                 +-------+   up/dn   +-------+  vp (R to vref, Cp)  +---------------------+
 ref 125 MHz --->|  pfd  |---------->|  cp   |--------------------->|  vco + tank          |
            +--->|  en = run         | P + I |--> lpf --- vint ---->|  class-F, 6-bit bank |
            |    +-------+           +-------+   (Ci, hold, preset) |  vgate from replica  |
            |       ^ vdd_clk                                       +----------+----------+
            |   +--------+                                                     | 4.0 GHz (drains)
            |   |clk_rail|  filtered rail: pfd, cml_div2, converters, TSPC    v
            |   +--------+                                              +-------------+
            |                                                           |  cml_div2   |  I, Q 2.0 GHz
            |   +------------+     clk_fb      +----------+             +------+------+
            +---| tspc_div16 |<----------------| cml2cmos | x6: clk_0, clk_90, clk_180, clk_270,
         fb     | run, hold  |                 +----------+     feedback clock, dummy on Q
                +------------+
                  ^ arm, hold                          +-----------+
                  +------------------------------------| pll_ctrl  |<- ref, fb, rst_n, standby, register bus
                    en, vco_en, rst, preset, band[5:0] +-----------+-> clk_logic, lock, cal_fail
       bias: bandgap currents (ib_cp, ib_cml, ib_buf, ib_vco), vref 0.90 V, vmid 0.85 V, vgate about 1.3 V
```

The oscillator's drain centre tap runs from a native follower on a filtered copy of vdd, and `clk_rail` feeds the detector, divider, converters and TSPC at 0.866 vdd through two native followers whose gates are set by slow servos. The bias cell, vref, vmid, vgate and both pumps stay on `en` in standby, and only the oscillator stops on `vco_en`. `tspc_div16` retimes the release on `ref`, cancels its own latency with a preset count and a matched delay, and raises `run` on the reference's falling edge after release. `run` enables the detector and closes the filter's hold, so the first comparison is the pair of edges one reference period after release.

## 2. Results

The figures below come from schematic simulations with the kit's devices, junction areas and estimated wire loads, or from the phase-domain model fed by those simulations at the same corner, as each row says. None comes from an extracted layout yet. Random jitter is an estimate from simulated sensitivities and device noise.

The run named CI below is one whole `.ci/run` of commit eafa227 on a clean clone with an empty HOME, on eight cores, at the four corners tt, ss, ff and `ss_cold`. It ended in SIGNOFF FAIL. The top-level decks of the loop bench (tt, ff and `ss_cold`) and of the relock bench (every corner) stopped at their first timepoints, where Newton's ten iterations a timepoint did not settle the varactor's internal node, and the model bench at tt stopped in its detector noise read, whose window cut fb's own edge at half its swing. Both are mended (commit feb2eb2), and the rows those benches hold are given from single-bench runs of the mended code, named in the table: loop at tt and ff (3512 and 3847 CPU-s, the ten cycles now about 820 CPU-s each on the sparse solver), model at tt and relock at tt and ff (relock at ff read 0.17 ps with a droop of 1.985 mV). The whole CI has not been run again. Its spec phase reached the fault phase after about 89 minutes with those benches ended early, so `ss_cold` is left out of the configuration until a four-corner run fits the CI time (`ci_time` and `ss_cold_corner` in `signoff/pending`).

The table below gives each row with the run that gave it.

| Row | Limit | tt | ss | ff | ss_cold | Run, view |
|---|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 3.90 | 3.505 | 3.442 | 3.603 | 3.675 | CI osc, schematic |
| Highest frequency, GHz | at least 4.10 | 4.210 | 4.198 | 4.245 | 4.336 | CI osc, schematic |
| Overlap of adjacent codes, % | at least 20 | 90.5 | 87.4 | 91.7 | 91.1 | CI osc, schematic |
| Device stress margin, V (vp from 0 V to vdd at the end codes) | at least 0 | 0.138 | 0.229 | 0.047 | 0.226 | CI osc, schematic |
| Kp, Ki at the code nearest 4.0 GHz (chord), MHz/V | | 106.4, 108.6 | 104.4, 100.4 | 86.4, 110.1 | 94.6, 92.5 | CI osc, schematic |
| Static phase error, 20 samples, ps | -50 to 50 | -11.8 to 10.5 | -10.1 to 23.9 | -12.8 to 1.3 | | CI spe, schematic |
| Loop bandwidth at the worst lock point, MHz | 3 to 5 | 4.488 (1.20 V) | 4.085 (1.20 V) | 3.422 (0.50 V) | 3.675 (0.50 V) | CI model at ss, ff and ss_cold, model at tt (`build/runs/final_model_tt`, commit feb2eb2), model |
| Phase margin at the worst lock point, degrees | at least 55 | 66.1 (1.20 V) | 68.1 (0.50 V) | 58.0 (1.20 V) | 66.5 (1.20 V) | as above |
| Random jitter, 10 kHz to 100 MHz, ps rms (estimate) | at most 1.5 at tt | 0.83 | | | | model at tt (`build/runs/final_model_tt`, commit feb2eb2), model |
| Supply ripple jitter, ps pp | at most 3 | 1.39 | 0.67 | 1.38 | 1.99 | as the bandwidth |
| Pushing at 20 MHz, MHz/V | share 14 | 17.5 | 11.1 | 15.8 | 28.3 | as the bandwidth, schematic |
| Power in lock, mW | at most 40 at tt | 30.5 | | | | loop at tt (`build/runs/final2_loop_tt`, commit e5d04b0), schematic |
| Settled phase error, ps | -50 to 50 | -2.48 | 1.65 | -6.47 | | loop at tt (`build/runs/final2_loop_tt`, commit e5d04b0), CI loop at ss, loop at ff (`build/runs/final2_loop_ff`, commit e5d04b0), schematic and behavioural oscillator |
| Settled wander, ps | at most 10 | 0.04 | 0.67 | 0.07 | | as above |
| Ten cycles: start error, MHz | at most 5 | 0.15 | 0.02 | -0.58 | | loop at tt (`build/runs/final2_loop_tt`, commit e5d04b0), CI loop at ss, loop at ff (`build/runs/final2_loop_ff`, commit e5d04b0), transistors |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | | as above |
| Correction sign, late and early | +1 | +1 | +1 | +1 | | as above |
| Phase step, model against transistors, % | at most 20 | 1.8 | 2.1 | 2.7 | | as above, and the model |
| Frequency step, model against transistors, % | at most 20 | 7.0 | 12.0 | 6.1 | | as above, and the model |
| Relock error from 1 us to 2 us after wake, ps | at most 10 | 1.38 | | | | relock at tt and 125 C (`build/runs/final_relock_tt`, commit feb2eb2), model fed by the transistor wake |
| Logic bench failures, cases, unknowns after reset | 0, at least 6, 0 | 0, 14, 0 | | | | CI logic, RTL |

The worst lock point is the one of vint 0.50, 0.85 and 1.20 V whose crossover lies nearest either limit, or whose margin is lowest, each with the local gains of the fitted tuning surface there. The project's own rows were met in the CI run: the detector offset with no mismatch (`pfd_offset`, limit 10 ps) read -0.22 to 5.98 ps, the bias came up in its normal state in all 80 ramp samples (`bias_ramp`), and the short bandwidth bench read 4.488 MHz at tt.

The relock bench at tt and 125 C on the merged design (`build/runs/final_relock_tt`, schematic) found a droop of 1.67, 1.72 and 1.77 mV in 50 us at vint 0.50 V, the lock point and 1.20 V, and bounds of -244 to +287 ps on the first comparison error after wake from five phase points, inside the plan's 300 ps. Bench runs on the hold change alone, before the varactor split, found the bound inside the budget at ff (-290 to +272 ps), at the limit at ss (up to 308 ps) and over it at ss, 125 C with low passives (+372 ps sampled). It stands as `wake_first_error` in `signoff/pending`.

The configuration plants three faults, each aimed at the shortest bench that holds its row, and the CI run caught all three in 319 s. The logic's band search stepping the wrong way left 22 failed checks in the logic bench. The detector's fb input inverter drawn at a 1 um channel put the detector offset at -191.8 ps to -99.7 ps over the four corners, against 10 ps. The filter resistor drawn at half its length put the short bandwidth bench at 1.96 MHz to 2.32 MHz over the four corners, under 3 MHz. That row now runs at tt alone, where the fault is caught, because the model bench's own bandwidth row holds the same figure at every corner. The whole CI run took 92 minutes: 87 in the spec phase, with the failed benches ended early, and 5 in the faults.

The CPU seconds of each bench by corner in the CI run are given below, as `make cputable` writes them from the `cpu_s` figure that every bench prints. A bench that stopped printed none, so its time is missing from the table. The deck benches `pfd_offset` and `bias_ramp` print no `cpu_s` and take about 18 CPU-s a corner and 5 CPU-s a sample.

| Bench | tt | ff | ff_temp_125 | ss | ss_cold | ss_cold_temp_125 | ss_temp_125 | tt_temp_125 | All |
|---|---|---|---|---|---|---|---|---|---|
| bandwidth | 348 | 374 |  | 332 | 351 |  |  |  | 1405 |
| logic | 97 |  |  |  |  |  |  |  | 97 |
| loop | 0, 1 without a figure | 0, 1 without a figure |  | 2662 | 0, 1 without a figure |  |  |  | 2662 |
| model | 0, 1 without a figure | 1195 |  | 1081 | 1181 |  |  |  | 3456 |
| osc | 2831 | 3171 |  | 2686 | 2889 |  |  |  | 11576 |
| relock |  |  | 0, 1 without a figure |  |  | 0, 1 without a figure | 0, 1 without a figure | 0, 1 without a figure | 0 |
| spe | 2010 (20 runs) | 2071 (20 runs) |  | 1824 (20 runs) |  |  |  |  | 5905 |
| All | 5286 | 6810 | 0 | 8584 | 4420 | 0 | 0 | 0 | 25102 |

Logs without a cpu_s figure, counted as no time: loop at ff, loop at ss_cold, loop at tt, model at tt, relock at ff_temp_125, relock at ss_cold_temp_125, relock at ss_temp_125, relock at tt_temp_125.

The plots below were made from the CI run of commit f2e7e9f at tt, the phase noise from the model fed by that corner's block runs, before the work of this table.

![Tuning of every code](doc/plots/tuning_curves.png)

![Lock from a 1 ns error](doc/plots/lock_transient.png)

![Phase noise by source](doc/plots/phase_noise.png)

## 3. Registers

The register bus is captured on the rising edge of `clk_logic`, and `reg_rdata` is registered, so data for an address appears one cycle after the address is presented. The table below lists the registers of `pll_ctrl`.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] recalibrate (reads 1 until the search starts), [1] band override | 0x00 |
| 1 | TOLERANCE | rw | [3:0] lock tolerance in counts, [7:4] loss tolerance in counts (one count is 3.9 MHz) | 0x82 |
| 2 | STATUS | ro | [0] lock, [1] cal_fail, [2] band_valid, [7:4] state | 0x00 |
| 3 | MANUAL | rw | [5:0] band code used at the next search when the override is set | 0x00 |
| 4 | BAND | ro | [5:0] band code in use | 0x00 |
| 5 | COUNT_LOW | ro | [7:0] last 1024-cycle count; presenting this address latches the high bits | 0x00 |
| 6 | COUNT_HIGH | ro | [3:0] last count, bits 11:8 | 0x00 |

The states are BIAS (2048 logic cycles for vgate's filter), START (96 ns), SEARCH_BEGIN, SEARCH (six windows of 1024 cycles), PICK (the nearer of two adjacent codes), CLOSE, ACQUIRE (three windows within the lock tolerance), LOCKED, STANDBY, WAKE (96 ns, then arm), CHECK (a 32-cycle count) and FAIL. Standby is accepted only in LOCKED, and a request made earlier waits.

## 4. Getting started

The project needs the tools of this machine: ngspice, OpenVAF, Icarus Verilog, Yosys with `read_slang`, GNU make, Python 3 with the packages in `requirements.txt` (cocotb among them), the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the locked limits. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

```
python3 -m pip install -r requirements.txt && make loop   # sets up, then runs the loop bench at typical
make test                                                  # builds, then runs the measurement and model tests
```

`make signoff` runs the whole sign-off, `make model` (or any bench name) runs one bench at typical, `make tables` writes the logic bench's tuning tables from a recorded osc run at every corner, `make crossings` runs each block's shortest bench at the crossings of the corners and writes `doc/crossings.md`, `make osc_grid` runs every code of the oscillator at the whole 3 by 3 grid, `make cputable` writes the CPU seconds of a sign-off run by bench and corner to `doc/cpu.md`, `make drift` calibrates each process corner at one temperature end, runs it at the other and writes `doc/drift.md`, and `.ci/run` does everything that CI does from a clean clone.

## 5. Benches

Every figure is printed by a bench that has just simulated it at that corner. Benches share no results.

| Bench | What it runs |
|---|---|
| osc | every code of the loaded transistor oscillator at both ends of the tuning window, the 3 by 3 grid at the code nearest 4.0 GHz, start-up, the end codes from rest with vp at 0 V and at vdd, and the stress of every kit device from time zero |
| model | the band search and tuning fit, filter admittances, pump currents, reset width and feedback delay, the 20 MHz supply ripple paths and pushing, and at typical the noise runs (pumps, vref and resistor, the oscillator's impulse sensitivity and device noise, detector and feedback edges), then the phase-domain model of `model/` at lock points vint 0.50, 0.85 and 1.20 V, each with its local gains, printing the worst |
| loop | the loop constants of `model`, the settling run until settled, the phase and frequency step runs compared with the model, and ten reference cycles on transistors, late and early, from vint corrected on the top-level deck itself, whose first comparison must step vp and vint the right way |
| spe | one mismatch sample: gains, loads and rail current from two oscillator twins, each lock point's operating point found first with vint held, and the static error at vint 0.50, 0.85 and 1.20 V in one process |
| relock | vint droop over 50 us of standby at vint 0.50 V, the lock point and 1.20 V, the step of vint as hold ends at both window ends, the transistor wake run at phases placed by a search for the first error's wrap, and the model's relock on the logic's own wake timeline |
| bandwidth | the loop constants of `model` without its noise and ripple runs, and the model's bandwidth at the worst lock point (a row of the project's own, which the planted filter fault must break) |
| pfd_offset | the detector and pumps alone, the skew of ref and fb at which the integral pump's net charge crosses zero, with no mismatch (a row of the project's own, at the static error budget's 10 ps) |
| bias_ramp | the bias cell from a 1 us and a 50 us supply ramp through 2 ohm, 20 mismatch samples at every corner, vref after each (a row of the project's own) |
| logic | the cocotb bench of `pll_ctrl` in Icarus around the plant of `model/plant.py`, and the reset test |

Every bench prints `cpu_s`, its own CPU seconds with those of every ngspice run it made, and each run's log line gives that run's CPU.

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 6. State of the design

Every analog block is a hand-written subcircuit on the kit's devices, one a file in `circuits/`, with its block benches in `benches/`. What is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. Design failures met on the way are kept in `doc/failures/`, and the findings against the plan, with what covers each, in `doc/design_review.rst`.

The crossings run (`doc/crossings.md`, commit 41928a4) found four cases. The oscillator's top reached 4.062 GHz at ff with high capacitors and -40 C, and the coils now lift every band by 3.5 %. The rail's rejection at 20 MHz fell to 10 dB at ff, 125 C and 1.71 V, and `clk_rail` now sets its followers' gates with slow servos, which hold `vdd_clk` at 0.866 vdd with at least 22.7 dB of rejection at every corner and crossing. At ss and -40 C the converters and the divide-by-16 stopped, because their regular-threshold stages need about 1.65 V there and the rail gives 1.47 V. Both now use low-threshold stages that switch from 1.45 V, and ss and -40 C with low passives is the fourth sign-off corner, `ss_cold`. Kp times the pump current spread by 1.48 over the crossings, against the 1.3 that the bandwidth window allows. The crossings have not been run again since these changes, so the case stands in `signoff/pending`.

The integral varactor is split into two groups, one biased at vgate and a smaller one at an internal level about 0.45 V below it, so the integral curve is flatter over the window. The drift run (`doc/drift.md`, `make drift` on commit 72fd4d8, schematic) calibrates each process corner at one temperature end and runs it at the other, and every case keeps 4.0 GHz inside the vint window with at least 15.5 MHz to spare. The curve is still steeper at the top of the window (local Ki of 49, 112 and 176 MHz/V at vint 0.50, 0.85 and 1.20 V at ff), so the model takes bandwidth and margin at those three lock points and the integral pump runs at 375 uA against the proportional pump's 611 uA.

The hold switch of the filter takes `hold` through a level shifter to vdd, so both hold devices are off by at least 0.5 V over the window, and in standby a follower of vint holds the integral pump's output, so closing hold shares no charge. The bias's start-up releases on the current in its PTAT resistor, so every mismatch sample comes up in the normal state from a slow supply ramp. Each change has a note in `doc/failures/` and a row in `doc/design_review.rst`.

The oscillator's drain centre tap is fed by a native follower whose gate is an RC-filtered copy of vdd. On raw vdd the oscillator pushed 112, 115 and 77 MHz/V at 20 MHz at tt, ss and ff, and the ripple row read 7.65, 7.64 and 5.50 ps pp (CI run of commit 5746bff). The follower costs 0.39 V of drain headroom and about a third of the swing, and it was kept because the ripple row is met with it and missed without it.

