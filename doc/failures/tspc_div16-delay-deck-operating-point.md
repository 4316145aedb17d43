# tspc_div16: feedback delay deck stuck at its operating point

In the CI run of the relock bench at ff and 125 C, the feedback delay deck (`loopconst.delay_deck`, the loaded oscillator with the TSPC on the feedback converter) ran for over 40 minutes without leaving its operating point. Gmin and source stepping failed, and the transient operating point that ngspice falls back to crawled. The same deck took about 2.5 minutes at every other corner, and without the TSPC it converged at ff and 125 C as well.

The deck held arm high from time zero, so the TSPC's counter and retiming flip-flops were live at DC with no state of their own. The wake and ten-cycle decks, whose arm starts low, never showed it.

arm now starts low and rises at 1 ns through 1 kohm, before the first reference edge at 2 ns. The operating point converges by dynamic gmin stepping at ff and 125 C, the run takes about 1.5 minutes, and at tt the delay reads 489.4 ps as before.
