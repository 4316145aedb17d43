# loop: top-level decks stopped at their first timepoints on KLU

In the CI run of commit eafa227 the top-level decks of the loop bench at tt, ff and `ss_cold`, and every top-level deck of the relock bench, stopped within their first 50 fs. The log showed `out of range for cosh` in the charge expression of a vint varactor (`b.xpll.xvco.xvip.bcg`) and then `Timestep too small`, with trouble at the varactor's internal node, a bank node or a bias device. The decks ran on KLU with ngspice's ten Newton iterations a timepoint.

Raising the limit to 200 iterations (itl4=200) mended most decks, but 8 of the 37 top-level decks of that CI run still failed their start on KLU. No other KLU setting tried mended all of them: a higher pivot threshold, a smaller or larger first step, nodesets of the whole operating point, source stepping and an operating point by transient each left failures, and the failing decks moved from one setting to the next. The sparse solver with itl4=200 started all 37, and it took 136 iterations for the first 69 timepoints of the ff probe where KLU took 644 for 77.

The varactor's charge is carried by an inductor that ngspice adds inside the kit model, whose matrix rows scale with the inverse of the step. KLU refactors with the pivots that were chosen at the first iteration of the first step, so a cut of the first step leaves it with pivots that no longer suit those rows. This is the likely cause, and it was not confirmed.

The top-level decks keep the sparse solver with itl4=200. The survey is given in the document on the top-level transistor runs, section 2.

A later sign-off (CI run of commit 606972e) started the top-level decks and the delay deck on KLU with a relative pivot threshold of 0.5 and ran each deck that failed there again on the sparse solver. The ten-cycle runs took about 14 % less CPU, but 18 runs failed on KLU, some at their first timepoints and the ripple deck at its end, and the failed runs' log lines voided the rows of the loop, model and relock benches at the corners where they fell. The decks are back on the sparse solver.
