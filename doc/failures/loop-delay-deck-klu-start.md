# Feedback delay deck stopped at its first timepoint on KLU

The bandwidth bench at ff, and at ff, 1.71 V and 125 C, stopped in its feedback delay deck with "out of range for cosh" in the model of an integral varactor, and "Timestep too small" on a bank node, at the first timepoint. The deck had run on KLU since KLU took 14 % off its CPU. The failure came with the varactor and bank bias moved from 240 kohm on vgate to a few kohm on a buffered copy of it, which ties the coupled nodes more tightly to the start-up kick.

The same deck, unchanged but for the solver, ran to its end on ngspice's sparse solver at ff. The delay, pushing and ripple decks, the last ones on KLU, now take the sparse solver, as the top-level decks have since KLU failed their start.
