# tspc_div16: first edge late after release in the loop

In the ten-cycle run of `loop` the first rising fb edge came 0.84 ns after the reference edge one period past the release at tt and 0.90 ns at ss, against the 0.3 ns budget for the first comparison error on wake. The block bench `tspc_release.sp`, clocked by an ideal 1.55 V source, had put the same error between -0.155 ns and +0.295 ns over the clk phase.

A block run with the real clock path (drain-like 4 GHz source, `cml_div2`, all six converters on `clk_rail`, the bias cell and the detector as the load on fb) was swept over eight phases of one 2.0 GHz period at tt. The first error ran from +0.37 ns to +0.81 ns. Two things added up. The release reached the counter through the sampling flop, two buffer stages and nine NAND gates about 0.30 ns after the capturing clk edge, so with the converter's edges the first count fell on the next edge, one period later than the preset assumed. On top of that, the fixed latency (about 40 ps from ref to armed_b, the sampling flop's setup of about 100 ps and 0.20 ns from clk to fb) was not cancelled at all, so the window was centred near +0.59 ns.

The release is now sampled on the falling clk edge delayed by a line of seven inverters that matches the fixed latency, and q1's NAND takes the sampling flop's output directly. The half period and the unchanged preset then centre the error on zero, and the line tracks the paths it matches. The same block run gave the windows listed below.

| Corner | First error over eight phases | Window centre |
|---|---|---|
| tt, 1.80 V, 27 C | -0.191 ns to +0.247 ns | about +0.03 ns |
| ss, 1.71 V, 125 C | -0.190 ns to +0.247 ns | about +0.01 ns |
| ff, 1.89 V, -40 C | -0.272 ns to +0.165 ns | about -0.05 ns |

A window of one clk period is the least that a divider clocked by the oscillator can give, so the budget leaves about 50 ps for the centre to move over corners and supply. The centre still moves by about 80 ps from ff to tt, because the TSPC paths speed up more than the inverter line at ff and -40 C, and between the sampled phases the ff window can reach about -0.33 ns. Taking about 12 ps out of the line would put every corner within 50 ps of zero. That trim has not been run. The `relock` bench sweeps the whole `pll_top` over one 2.0 GHz period and prints the worst early and late first errors. Its run at tt and 125 C gave -238.5 ps to +199.0 ps over eight phases, a window centred between -51 ps and +11 ps.
