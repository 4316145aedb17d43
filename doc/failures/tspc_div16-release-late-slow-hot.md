# tspc_div16: first comparison late at ss and 125 C

In the CI run of commit 72122ce the relock bench at 125 C read first-error bounds of -287.7 ps to +243.8 ps at tt, -273.8 ps to +257.3 ps at ff and -196.1 ps to +319.5 ps at `ss_cold`, so the window centre moved about 80 ps later from tt and ff to ss devices, and the late bound missed the 300 ps budget.

## Cause

The release bench (`signoff sim benches/crossings.toml tspc_release --at temp=125`, circuits of commit 52b0b5f, schematic) showed only a quarter of the shift. Its windows are listed below.

| Corner at 125 C | Window, ns | Centre, ps |
|---|---|---|
| tt | -0.255 to +0.245 | -5 |
| ss | -0.232 to +0.268 | +18 |
| ff | -0.266 to +0.233 | -16 |

`ss_cold` at 125 C differs from ss only in its passives, which the divider does not use, so the bench was not run there. Scratch copies of the wake deck near the lock point (band 13, 29 and 18 at tt, `ss_cold` and ff, 125 C, circuits of commit 52b0b5f) saved the divider's nodes at one reference delay. The delays from the clk or x8 crossing at half `vdd_clk` are listed below.

| Figure at 125 C | tt | ff | `ss_cold` |
|---|---|---|---|
| `vdd_clk`, V | 1.566 | 1.648 | 1.481 |
| clk_fb low and high, V | 0.12, 1.47 | 0.13, 1.53 | 0.17, 1.32 |
| clk to x8, ps | 100.7 | 82.0 | 137.7 |
| Line's copy of it, ps | 71.2 | 59.8 | 68.8 |
| x8 to fb, ps | 87.1 | 70.0 | 125.2 |
| Line's copy of it, ps | 45.7 | 36.8 | 58.7 |

Two things add up.

- The copies carried lighter loads than their paths. x8 drives stage 1's input pair besides the output gate, and its pull-up is 3 um, while clk_d4 had neither the pair nor more than 2.2 um. fb carries 20 fF of wire and the release pull-up's drain, which clk_s lacked. The lighter copies were 30 ps and 40 ps short at tt, which the polarity inverter's own delay balanced, and they slowed less than their paths at ss and 125 C.
- At ss and 125 C the converter's clk_fb swings from 0.17 V to 1.32 V on a 1.48 V rail. Stage 8's NMOS stack evaluates on that rising edge and is 42 ps slower than on the release bench's full-swing clock, against 19 ps at tt. The release bench with a clock at the levels and 100 ps edges of clk_fb put the centre at +2 ps at tt and +46 ps at ss. The line starts on the falling edge and through its own inverter, so it cannot copy this part, which lies in the converter.

## Fix

The line now copies each path with its input edge and load. Its stages, in order from clk, are listed below.

| Stage | Stands for | Input edge, load |
|---|---|---|
| 1 | polarity | clk, the widths of the earlier first stage on clk |
| 2 | ref to armed_b, three NMOS in series | a sharp inverter edge as ref's, the sampling flop's input pair and a 0.65 um PMOS drain as armed_b's load |
| 3 | setup of the sampling flop, a_s through its PMOS stack | the copy of armed_b's edge |
| 4 | clk to x8, stage 8's NMOS stack and 3 um pull-up | stage 1's input pair added |
| 5 | x8 to fb, the output gate | the release pull-up's drain and a 20 fF wire matched to fb's run to the detector |

The polarity inverter is the one stage with no counterpart, because the line starts on a falling edge and the paths on rising ones. Its delay of about 30 ps puts every window early by that much. With its PMOS at 6 um the tt window moved about 25 ps later, but the first count slipped at `ss_cold` and -40 C with a 0.65 um NMOS (release bench window -1.070 ns to -0.570 ns) and at `ss_cold` and 125 C with a 1.3 um NMOS (a wake with no fb edge within half a period), so it stays at 3 um.

## Runs

The transistor wakes below are scratch runs of `wake.phase_search` at the lock point that `wake.lock_point` found, as the relock bench calls them, on the circuits of the commit that adds this note (schematic). They are not a relock bench run.

| Corner at 125 C | Before (CI, 72122ce), ps | After, ps | Search |
|---|---|---|---|
| tt | -287.7 to +243.8 | -303.0 to +212.8 | open, 6 runs, sampled -287.2 to +197.0 |
| ff | -273.8 to +257.3 | -304.8 to +210.6 | open, 6 runs, sampled -289.4 to +195.2 |
| ss | not run | -276.5 to +286.0 | met, 4 runs |
| `ss_cold` | -196.1 to +319.5 | -273.3 to +289.2 | met, 4 runs |

The spread of the window centres over the corners fell from about 84 ps to about 50 ps, and every window moved early, by about 23 ps at tt, 39 ps at ff and 54 ps at `ss_cold`. The late bounds now hold at every corner, but the early bounds at tt and ff lie 3 ps and 5 ps past the budget, because of the polarity inverter's delay, so the budget is not met yet at those two corners. The rest of the spread is the converter's swing at ss and 125 C, which adds about 20 ps more to the counted path there than at tt and ff.

The release bench on the new line reads the windows below. The divide-by-16 counts 16.004 clk cycles at `ss_cold` and 16.006 at ff.

| Corner | Window, ns |
|---|---|
| tt, 125 C | -0.288 to +0.212 |
| ss, 125 C | -0.258 to +0.242 |
| ff, 125 C | -0.301 to +0.199 |
| `ss_cold`, -40 C, 1.45 V | -0.283 to +0.217 |
| ff, -40 C, 1.89 V | -0.291 to +0.209 |

The loop bench has not been run on the new line.

## Finer search and a trim of the polarity stage

Scratch runs of `wake.wake_runs` at the lock points of the CI run of commit 2a42c2e (its run folders' headers and cells, 125 C, schematic) placed the wraps inside the brackets that the six-run search had left. The windows below follow from them, since the errors over one period span exactly one 2.0 GHz period.

| Corner at 125 C | Wrap between, ps of phase | Most early, ps | Most late, ps |
|---|---|---|---|
| tt | 343.8 and 347.7 | -294.1 to -289.9 | +205.9 to +210.1 |
| ff | 304.7 and 308.6 | -303.0 to -299.2 | +197.0 to +200.8 |
| ss | 375.0 and 390.6 | -231.2 to -215.5 | +268.8 to +284.5 |
| `ss_cold` | 375.0 and 390.6 | -228.2 to -212.6 | +271.8 to +287.4 |

The tt window is inside the budget. The ff window reaches the early end within a few ps, inside the 9 ps by which a 2.5 ps step ceiling moves the first error, and the centres spread over about 80 ps, from ff to `ss_cold`. The search now goes on to a 4 ps bracket.

The polarity stage's PMOS at 3.6 um in place of 3 um moved the windows later by about 8 ps at tt, 4.5 ps at ff and more than 13 ps at ss, where the sample at 362 ps had already wrapped (+298.2 ps), and one wake at `ss_cold` had no feedback edge within half a reference period, a slipped first count. A faster line helps ff least and ss most, which is the wrong way, so the stage stays at 3 um. What remains is the converter's swing at ss and 125 C, which slows the counted path there and not the line.

## A clock buffer at the divider's input

Two further variants were run through the whole phase search (eight runs at most, 4 ps bracket) on scratch copies of the same cells at the same lock points, 125 C, schematic. Both put a buffer of two low-threshold inverters (2 um and 6 um, then 6 um and 18 um) between clk_fb and the counter's clock spine, so that the converter drives one small gate and the spine gets full-swing edges at every corner.

| Corner at 125 C | Buffer, polarity stage kept, ps | Buffer, line started on the buffer's inverted clock, ps |
|---|---|---|
| tt | -328.7 to +186.9, missed | -267.2 to +295.5, met |
| ff | -327.6 to +187.9, missed | -265.0 to +297.3, met |
| ss | -297.1 to +218.7, met | -194.4 to +313.5, missed |
| `ss_cold` | -301.9 to +202.0, open | -198.5 to +309.4, missed |

The buffer brings the window centres within about 31 ps of one another, against about 80 ps before, because the counted path no longer slows with the converter's swing at ss and 125 C. With the polarity stage every window sits about 50 ps to 70 ps early. Starting the line on the buffer's inverted clock removes the polarity stage and the spine driver from the line and moves every window 80 ps to 100 ps later, too far at ss. A line between the two, which keeps the buffer and shortens the line by about 40 ps at tt, was not built.
