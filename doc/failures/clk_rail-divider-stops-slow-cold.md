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

Not yet fixed. The converters' output stages and the divide-by-16 must work from about 1.45 V at ss and -40 C, which the rail now guarantees. The crossing stays in `signoff/pending`.
