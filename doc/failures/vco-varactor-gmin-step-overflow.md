# vco: varactor overflow in a gmin step of the operating point

The crossings run of commit 64b42fb stopped the osc bench at ss, 1.71 V, -40 C with high passives on its stress run of code 63 with vp at 0 V (`vprail_63_0`), and the `vco_tran` deck at ff, 1.89 V, -40 C with high passives. Both logs held `out of range for cosh` in `b.xvco.xviln.bcg`, printed between the start and the end of ngspice's dynamic gmin stepping, and both runs then went on to their ends. The benches void a run on any such line.

Cause. The operating point skips plain iteration (noopiter), because plain iteration overflows the kit varactor's log(cosh) at every corner, and starts with gmin stepping. With gmin falling by the default factor of 10 a step, one trial point put thousands of volts on the integral varactor's internal node. The varactor groups' bias nodes now come from buffers (vgl, vlow, vph), which gives Newton more places to wander at the first steps.

Fix. The oscillator decks of the benches, `vco_tran` and `vco_enable` set `gminfactor=3`. Operating points of the 29 osc decks of that run that were rerun for one step (the stress runs and a centre code at the six crossings) all passed with it and without a line, where the default left the two stress runs at code 63 failed at ss with high passives. At that crossing the operating point with the smaller factor equals the one that the default reached after its failed trial, node for node to the printed digits. `gminsteps=50` in place of it failed five decks at ff with high passives.
