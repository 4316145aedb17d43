# ticfold

Ticfold is a 4.0 GHz charge-pump PLL on SKY130 at 1.8 V (1.71 V to 1.89 V, -40 C to 125 C). It is the clock of a multi-lane serial receiver: a CML divide-by-2 turns the class-F LC oscillator into four 2.0 GHz quadrature phases that several lanes' samplers share. A 125 MHz reference is compared with the oscillator divided by 32, through a tri-state detector, a dual-path charge pump and filter, and a 6-bit band. `ref` is a CMOS clock at vdd level. The figures hold for the benches' drive, 50 ps edges through 200 ohm, and a slower edge at the pin moves the static phase error.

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

The run named CI below is one whole `.ci/run` of commit 45a6f19 on a clean clone with a copy of the shared folder beside it and an empty HOME, on eight cores, at the four corners tt, ss, ff and `ss_cold`, and at ff and 125 C for the rows that name it. It took 46 minutes and ended in SIGNOFF OPEN: 32 of the 37 rows were met at every corner they name. Four of the others are the divider's and the flow's, whose benches are not built yet, and `tuning_gain_load` is missed at ff; all five stand in `signoff/pending`. The rows took 2634 s and the faults 89 s. The machine of that run took about half the CPU seconds per bench of the one that ran commit c305cfc in 86 minutes, so the run time depends on the machine (`ci_time` in `signoff/pending`).

The table below gives each row with the run that gave it.

| Row | Limit | tt | ss | ff | ss_cold | Run, view |
|---|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 3.90 | 3.514 | 3.457 | 3.610 | 3.686 | CI osc, schematic |
| Highest frequency, GHz | at least 4.10 | 4.226 | 4.214 | 4.266 | 4.354 | CI osc, schematic |
| Overlap of adjacent codes, % | at least 20 | 89.7 | 86.8 | 89.7 | 89.3 | CI osc, schematic |
| Device stress margin, V (vp from 0 V to vdd at the end codes) | at least 0 | 0.129 | 0.218 | 0.036 | 0.216 | CI osc, schematic |
| Kp, Ki at the code nearest 4.0 GHz (chord), MHz/V |  | 106.4, 101.4 | 93.5, 99.0 | 98.3, 95.0 | 89.4, 85.1 | CI osc, schematic |
| Static phase error, 20 samples, ps | -50 to 50 | -11.36 to 8.87 | -8.50 to 19.87 | -14.69 to -2.37 |  | CI spe, schematic |
| Largest change of Kp or Ki with vp and vint loaded as `pll_top` loads them, % | at most 10 | 2.39 | 2.39 | 18.94 | 2.93 | CI model, schematic |
| Loop bandwidth at the worst lock point, loaded gains, MHz | 3 to 5 | 3.587 (0.50 V) | 3.109 (0.50 V) | 4.406 (1.20 V) | 3.059 (0.50 V) | CI model, model |
| Phase margin at the worst lock point, loaded gains, degrees | at least 55 | 63.2 (0.85 V) | 64.7 (0.85 V) | 63.1 (1.20 V) | 65.2 (0.85 V) | CI model, model |
| Random jitter, 10 kHz to 100 MHz, ps rms (estimate) | at most 1.5 at tt | 0.86 |  |  |  | CI model, model |
| Supply ripple jitter, ps pp | at most 3 | 0.63 | 1.05 | 1.09 | 2.04 | CI model, model |
| Pushing at 20 MHz, MHz/V | share 14 | 10.6 | 8.6 | 14.7 | 26.6 | CI model, schematic |
| Power in lock, mW | at most 40 at tt | 32.6 | 25.8 | 40.8 | 32.0 | CI loop, schematic |
| Settled phase error, ps | -50 to 50 | -2.48 | 0.28 | -7.46 | 4.55 | CI loop, schematic and behavioural oscillator |
| Settled wander, ps | at most 10 | 0.34 | 1.20 | 0.08 | 0.17 | CI loop, schematic and behavioural oscillator |
| Ten cycles: start error, MHz | at most 5 | 0.02 | 0.02 | 0.63 | -0.02 | CI loop, transistors |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | 32 | CI loop, transistors |
| Correction sign, late and early | +1 | +1 | +1 | +1 | +1 | CI loop, transistors |
| Small start, model on the loaded gains against transistors, % of the start | at most 10 at tt | 5.09 |  |  |  | CI loop and the model |
| Phase step, model against transistors, % | at most 20 | 1.1 | 1.8 | 1.6 | 1.5 | CI loop and the model |
| Frequency step, model against transistors, % | at most 20 | 5.5 | 7.8 | 6.3 | 4.5 | CI loop and the model |
| Divide-by-16 on `clk_rail`, oscillator cycles per fb cycle, worst of 13 | 32 |  | 32 (20 samples in `make divider_mismatch`) |  | 32 at 125 C | CI divider_count, schematic |
| vdd_clk over its lowest level that still counts 16, mV | at least 30 at 125 C |  | 70.6 |  | 56.1 at 125 C | CI divider_count, schematic |
| Relock error from 1 us to 2 us after wake, at 125 C, ps | at most 10 | 3.22 | 4.36 | 1.95 | 1.64 | CI relock, model fed by the transistor wake |
| Logic bench failures, cases, unknowns after reset | 0, at least 6, 0 | 0, 14, 0 |  |  |  | CI logic, RTL |

The rows at ff and 125 C, where the tuning gain is highest, are given below, from the short bandwidth bench in the same CI run with the hot corners' coil Q of 10.

| Row | Limit | ff, 1.71 V, 125 C | ff, 1.89 V, 125 C | Run, view |
|---|---|---|---|---|
| Loop bandwidth at the worst lock point, loaded gains, MHz | 3 to 5 | 4.468 (1.20 V) | 4.549 (1.20 V) | CI bandwidth, model |
| Phase margin at the worst lock point, loaded gains, degrees | at least 55 | 62.3 (1.20 V) | 61.8 (1.20 V) | CI bandwidth, model |

The worst lock point is the one of vint 0.50, 0.85 and 1.20 V whose crossover lies nearest either limit, or whose margin is lowest, each with Kp and Ki measured with vp on its filter and vint on Ci at the corner's lock point and carried to the other two, and with the oscillator's tuning response. The power at ff, 1.89 V and -40 C is 40.8 mW, and the row holds at tt only. The project's own rows were met in the CI run: the detector offset with no mismatch (`pfd_offset`, limit 10 ps) read -0.61 to 5.06 ps, the bias ramp samples came up in the normal state (`bias_ramp`, vref 0.813 V to 0.935 V), and the short bandwidth bench read 3.587 MHz at tt. The reference spur, a stretch row, read -77.6 to -63.3 dBc.

The relock bench found a vint droop in 50 us of standby at 125 C of at most 1.20, 1.08, 1.34 and 1.36 mV at tt, ss, ff and `ss_cold`. Its first-error bounds were -274 to +289 ps at ss and -273 to +290 ps at `ss_cold`, inside the plan's 300 ps, and -294 to +214 ps at tt and -303 to +201 ps at ff, where the wrap was bracketed within 7.8 ps and 3.9 ps and the early end at ff is not decided within the budget (`wake_first_error` in `signoff/pending`). The wake's vp swing was 0.21 V to 0.31 V, inside the pumps' matched range of at least 0.41 V above vref.

The configuration plants three faults, each aimed at the shortest bench that holds its row, and the CI run caught all three in 89 s. The logic's band search stepping the wrong way left 22 failed checks in the logic bench. The detector's fb input inverter drawn at a 1 um channel put the detector offset at -196.3 ps to -101.7 ps over the four corners, against 10 ps. The filter resistor drawn at half its length put the short bandwidth bench at 2.00 MHz at tt, under 3 MHz.

The CPU seconds of each bench by corner in the CI run are given below, as `make cputable` writes them from the `cpu_s` figure that every bench prints (`doc/cpu.md`). The command benches took 19900 CPU-s. The deck benches `pfd_offset`, `bias_ramp` and `divider_count` print no `cpu_s`.

| Bench | tt | ff | ff_coil_q_10_temp_125_vdd_1.71 | ff_coil_q_10_temp_125_vdd_1.89 | ff_temp_125 | ss | ss_cold | ss_cold_temp_125 | ss_temp_125 | tt_temp_125 | All |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bandwidth | 378 |  | 369 | 346 |  |  |  |  |  |  | 1094 |
| logic | 55 |  |  |  |  |  |  |  |  |  | 55 |
| loop | 2394 | 1398 |  |  |  | 1111 | 1257 |  |  |  | 6161 |
| model | 904 | 690 |  |  |  | 549 | 598 |  |  |  | 2740 |
| osc | 711 | 778 |  |  |  | 697 | 749 |  |  |  | 2935 |
| relock |  |  |  |  | 1547 |  |  | 1125 | 1047 | 1288 | 5008 |
| spe | 649 (20 runs) | 707 (20 runs) |  |  |  | 552 (20 runs) |  |  |  |  | 1908 |
| All | 5091 | 3573 | 369 | 346 | 1547 | 2910 | 2604 | 1125 | 1047 | 1288 | 19900 |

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

`make signoff` runs the whole sign-off, `make model` (or any bench name) runs one bench at typical, `make tables` writes the logic bench's tuning tables from a recorded osc run at every corner, `make crossings` runs each block's shortest bench at the crossings of the corners and writes `doc/crossings.md`, `make osc_grid` runs every code of the oscillator at the whole 3 by 3 grid, `make cputable` writes the CPU seconds of a sign-off run by bench and corner to `doc/cpu.md`, `make drift` calibrates each process corner at one temperature end, runs it at the other and writes `doc/drift.md`, `make tuning_steps` checks the benches' twin pairs against long tuning steps of the transistor oscillator at tt and `ss_cold` and writes `doc/tuning_response.md`, `make cycles` runs the small-start cycles at ss, ff, `ss_cold` and `ff_hot` (ff at 1.89 V and 125 C) and writes `doc/cycles.md`, `make divider_mismatch` runs the divider count under mismatch (`doc/divider_mismatch.md`), and `.ci/run` does everything that CI does from a clean clone. The oscillator's wake deck (`signoff sim benches/vco_enable.toml vco_enable`) prints vlow and the frequency over the first microsecond after `vco_en`.

## 5. Benches

Every figure is printed by a bench that has just simulated it at that corner. Benches share no results.

| Bench | What it runs |
|---|---|
| osc | every code of the loaded transistor oscillator at both ends of the tuning window, the 3 by 3 grid at the code nearest 4.0 GHz, start-up, the end codes from rest with vp at 0 V and at vdd, and the stress of every kit device from time zero |
| model | the band search and tuning fit, the oscillator's tuning response (fast gain, settled gain and time constant of vp and vint from twin pairs), Kp and Ki at the lock point from three runs with vp on the pumps and the filter and vint on Ci (the gains that the lock points take, against the twin pairs' in a row of the project's own), the integral slope at each lock point from runs on either side of it, filter admittances, pump currents, reset width and feedback delay, the 20 MHz supply ripple paths and pushing, and at typical the noise runs (pumps, vref and resistor, the oscillator's impulse sensitivity and device noise, detector and feedback edges), then the phase-domain model of `model/` at lock points vint 0.50, 0.85 and 1.20 V, each with its local gains and the tuning response, printing the worst |
| loop | the loop constants of `model`, the settling run until settled, the phase and frequency step runs compared with the model, and reference cycles on transistors, late and early, from vint corrected on the top-level deck itself: 100 ps runs whose first comparison must step vp and vint the right way, and at typical twenty cycles from a 30 ps start whose half difference is compared with the model on the loaded gains from the same start (a row of the project's own) |
| spe | one mismatch sample: gains, loads and rail current from two oscillator twins, each lock point's operating point found first with vint held, and the static error at vint 0.50, 0.85 and 1.20 V in one process |
| relock | vint droop over 50 us of standby at vint 0.50 V, the lock point and 1.20 V, the step of vint as hold ends at both window ends, the oscillator's frequency after its enable from standby, the proportional pump's matched range, the transistor wake run at phases placed by a search for the first error's wrap, and the model's relock on the logic's own wake timeline with the oscillator's measured start; it fails where either vp swing leaves the pumps' matched range |
| bandwidth | the loop constants of `model` without its noise and ripple runs, and the model's bandwidth and margin at the worst lock point, at tt (a row of the project's own, which the planted filter fault must break) and at ff and 125 C with 1.71 V and 1.89 V (rows of the project's own) |
| pfd_offset | the detector and pumps alone, the skew of ref and fb at which the integral pump's net charge crosses zero, with no mismatch (a row of the project's own, at the static error budget's 10 ps) |
| bias_ramp | the bias cell from a 1 us and a 50 us supply ramp through 2 ohm, 20 mismatch samples at every corner, vref after each (a row of the project's own) |
| divider_count | `cml_div2`, the six converters with their loads and `tspc_div16` on `clk_rail` and the bias, driven by a 4.000 GHz drain swing and a reference through a `clkbuf_4`: oscillator cycles per fb cycle, worst of thirteen cycles, and where a row asks, the lowest vdd_clk that still counts 16, found by lowering vdd (rows of the project's own; the 20 mismatch samples at ss run by `make divider_mismatch`, doc/divider_mismatch.md) |
| logic | the cocotb bench of `pll_ctrl` in Icarus around the plant of `model/plant.py`, and the reset test |

Every bench prints `cpu_s`, its own CPU seconds with those of every ngspice run it made, and each run's log line gives that run's CPU.

In CI, `signoff run` starts every bench job at once, and every ngspice run of every command bench first takes one of `nproc` slots in `build/slots` (`PLLBENCH_SLOTS_DIR`, `PLLBENCH_SLOTS`), the lowest `PLLBENCH_PRIORITY` first. The priorities are set beside each bench's command in `signoff/ticfold.toml`: the loop bench, whose chain of runs is the longest, goes first, then relock, model, osc and bandwidth, and the spe samples fill the end. With one ngspice process a core, an oscillator run took about a quarter less CPU than with the three a core of the earlier sign-offs. Without `PLLBENCH_SLOTS_DIR`, as in `signoff sim`, each bench runs up to `PLLBENCH_WORKERS` processes of its own (3 unless set).

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 6. State of the design

Every analog block is a hand-written subcircuit on the kit's devices, one a file in `circuits/`, with its block benches in `benches/`. What is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. Design failures met on the way are kept in `doc/failures/`, and the findings against the plan, with what covers each, in `doc/design_review.rst`.

The oscillator's varactors were first biased through 240 kohm, so each tuning input acted as a doublet with a time constant near 160 ns, and the loop saw about half its settled gain near the crossover. The coupled nodes now return through 3.7 kohm to buffered copies of vgate (vgl) and of two taps below it (vlow for the second integral group, vph at 0.87 of vgl for the vp group), so the response settles within 5 ns to 17 ns. `make tuning_steps` (Tuning response of the oscillator, commit 028897f, schematic) read at tt a fast Kp of 83 MHz/V against a settled 109 MHz/V with 15 ns in the benches' twin pairs, and 86 MHz/V, 110 MHz/V and 17 ns in long steps. The model and the behavioural oscillator carry each input's fast share and time constant. vph puts vref on the plateau of the large-signal Kp, which had fallen to 67 MHz/V at ff on the slope of the curve. The oscillator's second harmonic reaches vp through the vp varactors, and that ripple moves the gain that the loop sees, so the model bench takes Kp and Ki from three more runs at each corner's lock point with vp on the pumps and the filter and vint on Ci, read from 10 ns to 20 ns after their start, and takes the pumps at their static currents (failure note: vp's ripple raises Kp at ff). The filter has 1.1 pF beside the vp varactor, and the proportional pump runs at 1.22 mA, which holds the ripple at ff to 57 mV pp. There the loop's Kp is still 19 % above the ideal-source gain of the fitted surface, which the behavioural oscillator and the wake model take (`tuning_gain_load` in `signoff/pending`). The small-start comparison takes the same loaded gains. `make cycles` (`doc/cycles.md`, circuits of commit acd10aa) read 7.47 % at ff and 4.72 % at `ff_hot`, but the transistor loop there still settles faster than the model. One factor on Kp and Ki fitted to its cycles is 1.140 at ff and 1.085 at `ff_hot`, and carried to every lock point it gives a crossover of 4.953 MHz and 4.884 MHz. R is 5.33 kohm so that this stays under 5 MHz, which leaves `ss_cold` near 3.06 MHz in the model (failure note: the transistor loop at ff ran faster than the model). The bandwidth over the other crossings (3.30 MHz to 4.45 MHz, commit 45cc9a1, model) was read on an earlier filter and ideal-source gains and has not been run again.

On wake, a PMOS holds the oscillator's slow bias nodes at their running level for about 90 ns, and the relock model takes the oscillator's measured frequency after its enable, and its start-up time, from a 200 ns run from standby at 125 C. The secondary's tap sits on 9.0 kohm and 52 pF behind an 80 um bypass switch, so it has settled by the end of that run at the four corners. The integral capacitor is 16.2 pF, which holds the standby droop to 1.36 mV at most. The pumps stay within 3 % of each other from 0.65 V below vref to at least 0.41 V above it at every corner at 125 C, and the filter's 1.7 pF on vp against the 1.22 mA proportional pump keeps a wake's vp swing inside that range. Relock is met at the four corners (CI run of commit c305cfc). The divide-by-16's release line copies each path with its load, which brought the spread of the first-error window over the corners from about 84 ps to about 50 ps, and the rest comes from the converter's clk_fb swing at ss and 125 C. A run from standby whose tail still moves runs once more for 400 ns. The window's early end at ff and at ff with high passives, and relock at ss with low passives and 1.71 V, where a wake slipped its first count (crossings run of commit 9a8699d), stand in `signoff/pending`.

The crossings run (`doc/crossings.md`, commit 41928a4) found four cases. The oscillator's top reached 4.062 GHz at ff with high capacitors and -40 C, and the coils now lift every band by 3.5 %. The rail's rejection at 20 MHz fell to 10 dB at ff, 125 C and 1.71 V, and `clk_rail` now sets its followers' gates with slow servos, which hold `vdd_clk` at 0.866 vdd with at least 22.7 dB of rejection at every corner and crossing. At ss and -40 C the converters and the divide-by-16 stopped, because their regular-threshold stages need about 1.65 V there and the rail gives 1.47 V. Both now use low-threshold stages, and ss and -40 C with low passives is the fourth sign-off corner, `ss_cold`. These switch at 2 GHz from 1.45 V at -40 C only. The low-threshold PMOS is the slower one at ss and 125 C, where the divide-by-16 counted 17 on the rail until stage 1's clocked stack was widened (failure note: counts 17 at ss and 125 C on the clock rail). `divider_count` counts it over thirteen fb cycles on `clk_rail` and finds the lowest vdd_clk that still counts 16. In scratch runs of that bench (schematic) the limit lay 56 mV and 71 mV under the rail at ss and 125 C with low and high passives, and 28 mV and 35 mV under it at ss and -40 C, where the release rather than the count sets it (`divider_rail_cold` in `signoff/pending`). Kp times the pump current spread by 1.48 over the crossings, against the 1.3 that the bandwidth window allows. The crossings were run again on the final circuits (`doc/crossings.md`, block benches on commit a2c2af8 and the osc bench on commit cdf3c9c, schematic). Every oscillator row holds at every crossing, with the highest band reaching 4.122 GHz and a stress margin of 0.05 V at ff with high capacitors and -40 C, and the spread of Kp times the pump current fell to 1.345, still over 1.3, so the case stands in `signoff/pending`.

The integral varactor is split into two groups, one biased at vgate and a smaller one at an internal level about 0.45 V below it, so the integral curve is flatter over the window. The drift run (`doc/drift.md`, `make drift` on commit 52b0b5f, schematic) calibrates each process corner at one temperature end and runs it at the other, and every case keeps 4.0 GHz inside the vint window with at least 9.6 MHz to spare, against the one count of 3.9 MHz that the band search can leave. The curve is still steeper at the top of the window (local Ki of 49, 112 and 176 MHz/V at vint 0.50, 0.85 and 1.20 V at ff), so the model takes bandwidth and margin at those three lock points and the integral pump runs at 375 uA against the proportional pump's 1.22 mA.

The hold switch of the filter takes `hold` through a level shifter to vdd, so both hold devices are off by at least 0.5 V over the window, and in standby a follower of vint holds the integral pump's output, so closing hold shares no charge. The bias's start-up releases on the current in its PTAT resistor, so every mismatch sample comes up in the normal state from a slow supply ramp. Each change has a note in `doc/failures/` and a row in `doc/design_review.rst`.

The oscillator's drain centre tap is fed by a native follower whose gate is an RC-filtered copy of vdd. On raw vdd the oscillator pushed 112, 115 and 77 MHz/V at 20 MHz at tt, ss and ff, and the ripple row read 7.65, 7.64 and 5.50 ps pp (CI run of commit 5746bff). The follower costs 0.39 V of drain headroom and about a third of the swing, and it was kept because the ripple row is met with it and missed without it.

