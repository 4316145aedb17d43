# clk_rail: the divider stops at slow and cold

`make crossings` ran `benches/divider_tran.sp` at ss, 1.71 V and -40 C with the high resistor and capacitor corner. No edge of `clk_0` came after 10 ns, so every measure of the bench failed. At the other crossings and the three sign-off corners the divider and the six converters divide by 32 and give a quadrature error under 0.3 degrees.

`benches/clk_rail_ac.sp` puts `vdd_clk` at 1.33 V with the 6 mA load at this crossing, against 1.51 V at tt. The rail's follower loses about 0.18 V of headroom to the slow, cold threshold, and the CML divider's tail and the converters' input pairs have too little left to switch.

Not yet fixed. The likely mend is a rail whose drop does not track the NMOS threshold (a replica-biased follower or a PMOS pass device). The crossing stands in `signoff/pending`.
