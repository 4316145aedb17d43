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

Every figure was taken from the bench logs of one whole `signoff run` of `.ci/run` on a clean clone of commit f2e7e9f (named CI below), on eight cores shared with other runs. That run ended in SIGNOFF FAIL. One static phase error sample at tt (sample 8) gave no value, because its operating-point guess had stopped before `clk_rail`'s servos settled, and its lock deck then ran past the bench's 10 minutes. The guess now runs 40 us (commit 7ba3a5d), and the static phase error rows below come from `signoff sim` runs of the spe bench at that commit, all 20 samples at each corner. The whole CI has not been run again since. The spec check took 70 minutes and the whole run 111 minutes, so it stands as `ci_time` in `signoff/pending`.

The table below gives each row with the run that gave it.

| Row | Limit | tt | ss | ff | Run, view |
|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 3.90 | 3.529 | 3.457 | 3.637 | CI osc, schematic |
| Highest frequency, GHz | at least 4.10 | 4.236 | 4.224 | 4.272 | CI osc, schematic |
| Overlap of adjacent codes, % | at least 20 | 89.2 | 87.1 | 89.2 | CI osc, schematic |
| Device stress margin, V | at least 0 | 0.138 | 0.229 | 0.047 | CI osc, schematic |
| Kp at the code nearest 4.0 GHz, MHz/V | | 105.2 | 103.8 | 84.6 | CI osc, schematic |
| Ki at the code nearest 4.0 GHz, MHz/V | | 87.7 | 95.7 | 74.9 | CI osc, schematic |
| Static phase error, 20 samples, ps | -50 to 50 | -8.4 to 16.3 | -7.2 to 22.1 | -11.2 to 5.5 | spe at 7ba3a5d, schematic |
| Loop bandwidth, MHz | 3 to 5 | 4.49 | 4.30 | 3.88 | CI model, model |
| Phase margin, degrees | at least 55 | 64.8 | 65.1 | 63.6 | CI model, model |
| Random jitter, 10 kHz to 100 MHz, ps rms (estimate) | at most 1.5 at tt | 0.84 | | | CI model, model |
| Supply ripple jitter, ps pp | at most 3 | 1.50 | 1.21 | 1.43 | CI model, model |
| Pushing at 20 MHz, MHz/V | share 14 | 19.9 | 12.7 | 17.4 | CI model, schematic |
| Power in lock, mW | at most 40 at tt | 27.6 | | | CI loop, schematic |
| Settled phase error, ps | -50 to 50 | -0.85 | 3.88 | -5.55 | CI loop, schematic and behavioural oscillator |
| Settled wander, ps | at most 10 | 0.06 | 0.26 | 0.01 | CI loop, as above |
| Oscillator cycles per feedback cycle | 32 | 32 | 32 | 32 | CI loop, ten cycles on transistors |
| Correction sign, late and early | +1 | +1 | +1 | +1 | CI loop, ten cycles on transistors |
| Phase step, model against transistors, % | at most 20 | 1.7 | 2.2 | 2.8 | CI loop and model |
| Frequency step, model against transistors, % | at most 20 | 6.0 | 10.5 | 6.2 | CI loop and model |
| Reference spur, dBc (stretch) | at most -45 | -65.0 | -62.6 | -71.1 | CI loop, schematic and behavioural oscillator |
| Bounds on the first comparison error after wake, ps | budget 300 | -346 to +279 | -208 to +417 | -290 to +334 | CI relock at 125 C, schematic |
| Integral node droop in 50 us of standby, mV | budget 2 | 1.47 | 1.32 | 1.66 | as above |
| Relock error from 1 us to 2 us after wake, ps | at most 10 | 0.73 | 1.53 | 0.14 | as above, model fed by the transistor wake |
| Logic bench failures, cases, unknowns after reset | 0, at least 6, 0 | 0, 14, 0 | | | CI logic, RTL |

The ripple row is met since the oscillator's drain centre tap moved to the shielded supply. Its largest shares at ss are the feedback path (1.28 ps), pushing (0.85 ps) and the output path (0.77 ps). The step rows run the model's oscillator on the fitted tuning surface about the lock point, because the frequency step moves vint into a steeper part of the varactor's curve at ss and ff. The first comparison error after wake is bounded from four phase points, because it falls one ps for each ps of oscillator phase and wraps once a period, so each bound lies up to a quarter period (125 ps) beyond the worst error itself. The bounds reach +417 ps at ss, over the 300 ps budget, so whether the budget holds is open (`wake_first_error` in `signoff/pending`). The random jitter estimate at tt splits into 0.48 ps from vref and the filter resistor, 0.46 ps from the pumps, 0.40 ps from the output converter, 0.23 ps from the oscillator, 0.21 ps from the detector and feedback path and 0.01 ps from vgate.

The configuration plants three faults. The fault check of the CI run of f2e7e9f (41 minutes) failed fault_circuit only because the static phase error row had already failed without the fault, at tt sample 8. Its runs read as follows. The logic's band search stepping the wrong way left 22 failed checks in the logic bench. The filter resistor drawn at half its length put the bandwidth at 2.623, 2.466 and 2.461 MHz at tt, ss and ff, under 3 MHz at every corner. The detector's fb input inverter drawn at a 1 um channel put all 60 static phase error samples between -200.3 ps and -103.2 ps. The CI run of commit 5746bff caught all three.

The plots below were made from the CI run's folders at tt, the phase noise from the model fed by that corner's block runs.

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

