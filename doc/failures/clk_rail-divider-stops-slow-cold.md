# clk_rail: the divider stops at slow and cold

`make crossings` ran `benches/divider_tran.sp` at ss, 1.71 V and -40 C with the high resistor and capacitor corner. No edge of `clk_0` came after 10 ns, so every measure of the bench failed. At the other crossings and the three sign-off corners the divider and the six converters divide by 32 and give a quadrature error under 0.3 degrees.

`benches/clk_rail_ac.sp` put `vdd_clk` at 1.33 V with the 6 mA load at this crossing, against 1.51 V at tt. The rail's followers lost about 0.18 V of headroom to the slow, cold native threshold.

## Rail

The rail now servoes both follower gates to fixed fractions of vdd (see the note on rejection collapsing when fast and hot). At this crossing `vdd_clk` is 1.477 V, 1.474 V and 1.470 V at 3 mA, 6 mA and 9.9 mA, and 1.476 V in `divider_tran`.

## Converters and divide-by-16

With the new rail the run at ss and -40 C still fails. The CML divider now toggles (`i_p` and `i_n` swing from 0.98 V to 1.48 V), but `clk_0` only moves between 0.38 V and 0.62 V and never crosses half the rail. The converters' output inverters are regular-threshold devices, and at ss and -40 C the NMOS threshold is 0.82 V and the PMOS threshold 0.91 V, 1.73 V together. They cannot switch at 2 GHz from a 1.48 V rail.

The same deck with `vdd_clk` from an ideal source gave the results below.

| vdd_clk, V | clk_0 swing, V | Result |
|---|---|---|
| 1.50 | 0.33 to 0.66 | no edge |
| 1.55 | 0.24 to 0.82 | duty 23 %, no division read |
| 1.60 | 0.16 to 1.03 | duty 37 %, divide-by-16 late by 2.0 ns |
| 1.65 | 0.08 to 1.28 | divides by 32, quadrature error 0.15 degrees |

A follower rail cannot give 1.65 V from 1.71 V, since the native gate would have to sit above vdd. A PMOS pass device was not tried, because with 60 mV across it it sits in triode and passes the ripple. A scratch copy of the converter with low-threshold inverters (nfet_01v8_lvt, and pfet_01v8_lvt at l=0.35 and twice the width) switched fully on the new rail, with 49.9 % duty and all four phases found. The divide-by-16 then released 2.16 ns late and its second edge fell outside the run, so it needs the same treatment.

## Fix

Both inverters of every converter are now low-threshold (nfet_01v8_lvt at l=0.15, pfet_01v8_lvt at l=0.35). The first stage is 3 um and 18 um and the driver 6 um and 33 um. With the first stage at the earlier 2 um and 6 um ratio the driver's gate load kept z's swing small, so the duty moved with the driver's trip point. A scratch run with only the first stage low-threshold gave 21.6 % duty at ss and -40 C, and a driver PMOS of 30 um put the feedback copy at 40.9 % and made the divide-by-16 count 34. The divide-by-16 needed low-threshold stages as well, which the note on its first count slipping on a 1.45 V rail describes.

The table below gives `benches/divider_tran.sp` with the regular-threshold stages and with the fix.

| Stages, corner | Quadrature error, degrees | Duty of clk_0, % | Duty of the feedback copy, % | Drain to clk_0, ps | First error, ns |
|---|---|---|---|---|---|
| regular, tt | 0.104 | 49.1 | 50.1 | 270.9 | +0.047 |
| regular, ss 125 C | 0.110 | 48.3 | 49.0 | 307.5 | +0.199 |
| regular, ff -40 C | 0.097 | 51.1 | 51.6 | 216.7 | -0.056 |
| regular, ss -40 C | no edge | no edge | no edge | no edge | no edge |
| low-threshold, tt | 0.133 | 52.3 | 50.7 | 268.5 | +0.030 |
| low-threshold, ss -40 C | 0.083 | 50.0 | 48.9 | 289.8 | +0.088 |

Both versions divide by 32 wherever an edge was found. The runs were scratch copies of the deck with the corner's models, and the ss -40 C row of the regular version is the `signoff sim` run at `ss_cold`. An earlier sizing with a 36 um driver PMOS gave a duty of 53.1 % at ss 125 C and 54.6 % at ff -40 C. The six converters take 12.4 mW at tt against 9.5 mW before, and the divide-by-16 0.63 mW against 0.53 mW. The larger load pulls `vdd_clk` to 1.464 V at ss and -40 C in this deck, still above the 1.45 V that the stages are sized for.

The loop bench then ran at `ss_cold` (`signoff sim` of commit 9917d6a, 2744 CPU-s). Its feedback-delay deck found the edges again (loop delay 233.4 ps), and the rows below were met.

| Row | Limit | ss_cold |
|---|---|---|
| Settled phase error, ps | -50 to 50 | 12.09 |
| Settled wander, ps | at most 10 | 0.047 |
| Oscillator cycles per feedback cycle | 32 | 32 |
| Correction sign, late and early | +1 | +1 |
| Phase step, model against transistors, % | at most 20 | 1.72 |
| Frequency step, model against transistors, % | at most 20 | 9.19 |
| Reference spur, dBc | at most -45 | -59.1 |
| Power in lock, mW | at most 40 | 29.9 |

The first comparison after release in the ten transistor cycles came 139 ps late. The model bench, which gives the ripple shares of the output and feedback paths, has not been run with the new stages.

With the final sizes, both clock decks ran at the four sign-off corners on commit b19c804 (`signoff sim benches/crossings.toml divider_tran --corner tt,ss,ff,ss_cold`, and the same for `tspc_release`, run folders `build/runs/clock_stages/`). The table gives the figures they printed.

| Corner | Quadrature error, degrees | Duty of clk_0, % | Duty of the feedback copy, % | Release offset, ns | Divider stress margin, V | TSPC release window, ns |
|---|---|---|---|---|---|---|
| tt | 0.133 | 52.3 | 50.7 | +0.030 | 0.177 | -0.215 to +0.235 |
| ss | 0.110 | 50.6 | 49.8 | +0.182 | 0.268 | -0.206 to +0.244 |
| ff | 0.124 | 53.3 | 51.8 | -0.073 | 0.087 | -0.253 to +0.197 |
| ss_cold | 0.083 | 50.0 | 48.9 | +0.088 | 0.267 | -0.294 to +0.156 |

The four phases keep their spacing within 0.14 degrees and the divide-by-16 releases inside its window at every corner. The duty of the phases spreads from 50.0 % to 53.3 %, highest at ff. The quadrature error is read on the rising edges, and the duty enters no row of the specification.
