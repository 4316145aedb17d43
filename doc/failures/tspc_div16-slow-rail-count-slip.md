# tspc_div16: first count slips on a 1.45 V rail

`benches/tspc_release.sp` used to clock the divide-by-16 from an ideal 1.55 V `vdd_clk`, which hid how the divider behaves on the rail it gets at 1.71 V. With the bench's rail at 1.45 V, the regular-threshold divider at ss and -40 C put the first error between +0.30 ns and +0.75 ns over the ten clk phases, one whole clk period late. The rising clk edge 0.75 ns after the sampling clk fall is the first count, and the delay line, the sampling flop, q1 and the setup of stage 2 must all fit before it. At 1.45 V and -40 C the regular PMOS stacks of the sampling flop and stage 2 were too slow, so the first count slipped to the next edge.

The bench's rail now follows vdd at 0.848 vdd (1.45 V at 1.71 V), 20 mV under the level of `clk_rail` at its heaviest load.

## Device choice

The low-threshold PMOS cannot be drawn shorter than 0.35 um, so it is not faster everywhere. A scratch operating point of single devices at 1.45 V gate drive gave the drain currents below.

| Device | ss, -40 C, uA/um | ss, 125 C, uA/um | tt, uA/um | ff, -40 C, uA/um |
|---|---|---|---|---|
| pfet_01v8, l=0.15 | 67 | 100 | 100 | 99 |
| pfet_01v8_lvt, l=0.35 | 80 | 83 | 101 | 127 |
| nfet_01v8, l=0.15 | 260 | 211 | 284 | 369 |
| nfet_01v8_lvt, l=0.15 | 319 | 260 | 352 | 458 |

A first version with every transistor low-threshold, the PMOS at 1.5 times the width, centred the window at ss and -40 C (-0.28 ns to +0.17 ns) but slipped the first count at ss and 125 C (+0.18 ns to +0.63 ns), because the release path with those PMOS is slower when hot. A second version with low-threshold NMOS and only the two release-path PMOS stacks changed released correctly at both temperatures. In `benches/divider_tran.sp` at ss and -40 C, however, the counter stretched fb's low phase to about 5 ns instead of 4 ns, because the rising q wave through the regular PMOS precharge and pull-ups was too slow.

## Fix

Every NMOS is now low-threshold. In the counter the input stacks, the precharge and the q pull-ups use the low-threshold PMOS at 1.5 times the earlier width, and so does the pull-up stack of armed. The ref-clocked flops and the delay line keep their regular PMOS, which are faster at 125 C, and the trim loads on the line are unchanged.

The release chain measured in scratch runs of the release deck at the first clk phase is listed below. The margin is the time left between q1 falling and the first count edge.

| Corner, rail | Line, ps | Sampling flop, ps | q1, ps | Margin, ps | First error, ns |
|---|---|---|---|---|---|
| tt, 1.526 V | 281 | 96 | 45 | 328 | +0.035 |
| ss 125 C, 1.45 V | 349 | 134 | 71 | 196 | +0.094 |

The ten-phase release bench has not yet been run with the final sizing. `make crossings` runs it at tt, at both slow and cold crossings and at the hot and fast ones.
