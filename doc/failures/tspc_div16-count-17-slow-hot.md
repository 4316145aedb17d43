# tspc_div16: counts 17 at ss and 125 C on the clock rail

At ss, 1.71 V and 125 C with low resistors and capacitors, the divide-by-16 on `clk_rail` counted 17 on every cycle, so fb came every 34 oscillator cycles. The loop then sees fb late on every comparison and drives the oscillator up, and no frequency brings the count back, so the loop cannot lock there. The relock bench's stop at that crossing, a wake with no fb edge within half a reference period, is the same fault. At ss with high passives the count held with about 10 mV of vdd_clk to spare.

The benches missed it because `tspc_release` and `divider_tran` read the first fb edges after release, and the transistor loop cycles run only at the sign-off corners with nominal devices.

## Cause

The counter's clock, the feedback converter's output with the whole counter and the release line on it, swings only from about 0.23 V to 1.25 V at ss and 125 C (vdd_clk 1.479 V, scratch run of `benches/divider_count.sp`). In stage 1 the clocked NMOS stack that pulls x1 low was 0.7 um, as in the other stages, but x1 also drives the 3 um NMOS of q1's NAND, which is wide for the fast fall of q1 on release. With the weak clock high x1 fell only to 0.35 V within the clock's high phase and was left floating there, so q1's NAND fought its own pull-up and q1 rose 377 ps after the clock edge. Stage 2 missed that edge and q1's rise took one count more.

A wider pull-up on q1 made it worse (385 ps at 3.9 um, 484 ps at 5.85 um), because it loaded x1 further.

## Fix

The clocked stack of stage 1's output stage is 1.4 um, as in stage 8, so x1 falls fully within the clock's high phase. q1 now rises 243 ps after the edge at that crossing. The other stages, the release path and the matched line are unchanged.

`benches/divider_count.sp` counts thirteen fb cycles from 12 ns and searches, by lowering vdd with the real rail and bias, the lowest vdd_clk that still counts 16. The rows `divider_count`, `divider_count_mismatch` (20 samples at ss) and `divider_rail_margin` hold it in the sign-off. Scratch runs of that deck with the fix gave the limits below.

| Corner | vdd_clk, V | Lowest vdd_clk counting 16, V | Margin, mV |
|---|---|---|---|
| ss, 125 C, low passives | 1.479 | 1.422 | 56 |
| ss, 125 C, high passives | 1.478 | 1.407 | 71 |
| ss, -40 C, low passives (`ss_cold`) | 1.464 | 1.436 | 28 |
| ss, -40 C, high passives | 1.465 | 1.430 | 35 |
| tt | 1.559 | 1.271 | 288 |
| ff, -40 C, 1.89 V | 1.641 | 1.265 | 376 |
| ff, 125 C, 1.71 V | 1.487 | 1.268 | 219 |

The margin is smallest at ss and -40 C. There a scratch run at vdd_clk 1.426 V never released the counter (every q stayed high and x8 low), so the release, not the count, sets the limit when cold. The release flops keep regular PMOS, which are the slower ones when cold. That case is not mended, and `divider_rail_margin` is held at 125 C, where the count failed.
