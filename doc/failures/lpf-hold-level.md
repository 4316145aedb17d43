# lpf: hold switch driven from the clock rail

The hold PMOS (XMTP) took its gate straight from `hold_lpf`, which `tspc_div16` drives from `vdd_clk`. At 1.71 V the rail sits at 1.474 V, so with vint at 1.20 V the PMOS was held off by only 0.27 V of gate voltage, not the 0.5 V that its comment gave. The hold and wake runs of `relock` were made only near vmid, where the shortfall did not show. In standby the clamp (XMCL) also pulled out_i to vmid, so at the window ends the switch held up to 0.35 V across its channel in standby and shared that charge with vint when hold ended at wake.

The filter now shifts `hold` to vdd itself. An input inverter with a long PMOS (1 um) drives a cross-coupled latch, which drives XMTP and then the inverter for XMTN, so over the window at 1.71 V both hold devices are off by at least 0.5 V (XMTN by 0.50 V at vint 0.50 V, XMTP by 0.51 V at 1.20 V). The vmid clamp is replaced by a follower of vint (a five-transistor amplifier with lvt inputs, biased from vref) that reaches out_i through a small transmission gate while hold is asserted. The follower runs all the time, so its output is already at vint when hold begins. `tspc_div16` is unchanged.

A deck of `cp` and `lpf` alone at tt and 125 C, with hold driven at 0.866 vdd, gave a step of vint of +2.93 mV at vint 0.50 V and -3.08 mV at 1.20 V when hold ended with the old filter, and +0.77 mV and -0.72 mV with the new one. What is left comes from the channel charge of the hold devices. In the same deck at tt, ss and ff at 125 C and at ss and -40 C, the follower's offset stayed under 11 mV. The table below gives the `relock` run at tt and 125 C with the change.

| Figure | vint 0.50 V | Lock point (0.809 V) | vint 1.20 V |
|---|---|---|---|
| Droop in 50 us of standby | 1.446 mV | 1.463 mV | 1.524 mV |
| Step of vint at the end of hold | +0.741 mV | +0.224 mV | -0.623 mV |

At the other corners, `relock` at 125 C gave the worst figures below over vint 0.50 V, the lock point and 1.20 V.

| Corner | Worst droop in 50 us | Worst step at the end of hold |
|---|---|---|
| ss | 1.364 mV (1.20 V) | +0.581 mV (0.50 V) |
| ff | 1.713 mV (1.20 V) | +0.919 mV (0.50 V) |
| ss_cold | 1.708 mV (1.20 V) | +0.744 mV (0.50 V) |
