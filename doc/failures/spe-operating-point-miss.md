# spe: operating point that misses its integral-node start

In mismatch sample 17 at tt and sample 1 at ss, the lock deck of `spe` could not find its operating point at two of its three lock points. Every gmin and source stepping attempt failed, and ngspice fell back to a transient operating point, which ignores `.ic`, so vint began between 13 mV and 0.36 V away from its lock point. The retry with spice3 gmin stepping (`gminsteps=100`) missed as well, and both samples ended with an error. The logs named a singular matrix at `xrail.ng1`, `xrail.ng2` or `xbias.xrg.t2`. That warning is printed at the first solve of source stepping, with every source at zero, and the stepping went on past it, so it was not the failure.

The deck put the `.ic` on out_i as well as on vint. out_i also carries the current of vsense_i, and ngspice holds such a node through a 1e10 S conductance instead of replacing its equation. pump_i, on the other side of vsense_i, has no conductance of its own at the operating point, because both output switches of the integral pump are off. The sense current and pump_i were therefore left to differences of numbers near 1e10. A Verilog-A probe in the deck showed pump_i jumping between 0 V, 1 V, 2048 V and 32768 V from one Newton iteration to the next, even with every node set by `.nodeset` to the solution of a DC run that held vint and out_i with sources. With the `.ic` on vint alone, the same run converged without stepping.

The replica loops of cp (xi and di, xp and dp) were the next obstacle. Their loop gain is high through nodes of megohms, and the probe showed some gmin steps needing hundreds of Newton iterations, against the 50 that ngspice allows a step (itl2). Every lock point of the 60 samples of that run had needed gmin or source stepping.

Source stepping also brought the bias to its second operating point at some tt points, with the core at low current and vref near 0.47 V against 0.84 V to 0.99 V at the normal point. vp sits on vref at the operating point and stayed there through the 46 ns run. The earlier run had begun 13 of its 60 tt lock points there (samples 1, 8, 15 and 20 at every point, sample 16 at 0.85 V) and printed their figures. A 1 us supply ramp of the decks of samples 1 and 8 came up at the normal point. The bias was not changed here. The change described in "bias: second operating point with both PNPs off" was checked without mismatch, and these draws reach the low state again in a DC solution.

The fix is in the lock decks alone:

- The `.ic` is on vint only, and out_i follows it through the hold switch.
- Every lock deck sets `.option itl2=500`, and a point that misses is run once more with `itl2=5000`.
- A run must begin with vint within 2 mV of its lock point and with vp within 0.2 V of 0.9 V, the centre of the fitted surface. The second test rejects the bias's second operating point, and such a point goes to the retry.

The 60 lock decks of the earlier run were run again with these lines and their own setups. Every point began at its lock point with the bias at its normal point, five of them through the retry. The two samples that had failed gave the static errors in the table below.

| Sample | 0.50 V | 0.85 V | 1.20 V |
|---|---|---|---|
| tt 17 | -6.35 ps | -0.32 ps | +2.49 ps |
| ss 1 | +4.34 ps | +5.95 ps | +8.95 ps |

Of the other 161 points that had begun at the normal point, 144 moved by under 0.05 ps and 156 by under 0.5 ps. The largest moves were 3.3 ps (tt 9 at 0.85 V), 2.5 ps (tt 12 at 0.85 V) and 1.1 ps (ff 8 at 0.85 V). The lock runs use a 40 ps step ceiling with trtol=7, and starting points within 1 mV of each other change their step sequence. With a 10 ps ceiling and trtol=1, the decks before and after the change gave the same three figures at tt 9, and agreed within 0.16 ps at tt 12 and 0.06 ps at ss 12. The ff points were not run with the finer step. The finer step itself moved the figures by up to 6.7 ps (tt 9 at 1.20 V), so the 40 ps ceiling needs its own look.

The points that had begun at the bias's second operating point changed by more, as the table below gives for the largest error of each sample.

| Sample | Before | After |
|---|---|---|
| tt 1 | -12.78 ps | +5.20 ps |
| tt 8 | -18.74 ps | -6.30 ps |
| tt 15 | -10.96 ps | -7.31 ps |
| tt 16 | -14.09 ps | -2.35 ps |
| tt 20 | -16.41 ps | -2.08 ps |

With the current oscillator setup, `signoff sim` of `spe` at tt ran all 20 samples, and the largest static error was +16.89 ps (sample 14). Sample 17 needed the retry at 0.85 V and 1.20 V, and samples 1 and 8 each had one point rejected at the bias's second operating point and run again.

The step runs of `loop` now take the same `.ic`, options and start check.

## Operating-point time

With the fix above, every lock point still failed plain Newton and dynamic gmin stepping and reached its operating point only by true gmin or source stepping. That took 10 s to 20 s a point, about two thirds of the lock deck's time, and a sample cost 52 s to 94 s of CPU. Newton itself was not the obstacle. Set by `.nodeset` to a solution, it converged in 7 to 8 iterations, and set to the 0.85 V solution with the integral-pump nodes shifted by hand, in 12 to 45. The window is narrow, though. Estimates of the bias core, vref, vmid, the replica tails and the output nodes missed it whenever the tail of a replica pair was 30 mV to 50 mV off, and so did the bias read from the twin runs, whose mismatch draw moves vref by 28 mV. The pfd, rail and filter nodes were not needed at tt sample 1.

A separate guess deck now finds each lock point's operating point. It is the lock deck with vint held by a voltage source in place of the `.ic`, solved by ngspice's transient operating point alone (`optran 0 0 0 100n 10u 0`) in about 1000 iterations a point and 3 s to 4 s a deck. Every node voltage of its initial transient solution, less vint and the source nodes, becomes a `.nodeset` of the lock deck, moved between points by `alterparam` like the lock point itself. The lock deck keeps its `.ic` on vint, its `itl2=500` and its own Newton solution, and `check_start` still rejects a point that began away from vint or at the bias's second state. The retry deck has no guesses. The same transient operating point inside the lock deck was not used, because it left vint 4 mV to 0.1 V off its `.ic`. A guess deck that fails voids the sample, as any other run does.

Four samples at each corner were run before and after the change, two at a time with one ngspice process a sample. The machine carried other work, with a load of 16 to 21 during the runs before and 4 to 16 during those after, so the CPU figures of the runs before read somewhat high. The table below gives the mean CPU time of a sample and the mean wall time of the lock stage (guess, lock and retry decks).

| Corner | Sample before | Sample after | Lock stage before | Lock stage after |
|---|---|---|---|---|
| tt | 75 s | 41 s | 49 s | 16 s |
| ss | 60 s | 39 s | 38 s | 15 s |
| ff | 67 s | 46 s | 32 s | 16 s |

Every lock point of the twelve samples converged without stepping, and none went to the retry. Sample 1 at tt, which before had one point at the bias's second state and a retry, began every point at the normal state. The two twin runs, about 25 s of CPU, are now the larger part of a sample.

Of the 36 static errors, 25 were unchanged as printed (to 0.01 ps) and 9 moved by 0.01 ps to 0.64 ps. Two moved by more, as the table below gives.

| Sample | Point | Before | After |
|---|---|---|---|
| ff 1 | 0.50 V | -3.03 ps | -6.64 ps |
| ss 2 | 0.50 V | +8.05 ps | +6.11 ps |

For ff 1 the largest error changed from -3.65 ps to -6.64 ps. Both samples' lock decks, before and after, were run again with a 10 ps step ceiling and trtol=1, and gave the same three errors to 0.01 ps (-3.08, -2.88 and -2.30 ps for ff 1, +7.60, +12.03 and +11.80 ps for ss 2). The moves therefore come from the 40 ps ceiling with trtol=7, not from a different solution. The operating points differed only at floating pfd latch nodes, by up to 0.4 mV at ss 2 and 35 uV at ff 1. At ss 2 a run with reltol=1e-7 gave the values of the run before, so the guess deck leaves those nodes short of their final values and Newton accepts them within reltol. A guess run of 1 ms took 13 s a deck and left ff 1 at -6.51 ps. One of 100 ms brought every node of ss 2 to its tightly converged value, but took 80 s a deck and left ff 1 at -5.82 ps. Leaving the pfd nodes out of the `.nodeset` reproduced ss 2 within 0.02 ps, but at ff 1 Newton then failed and the stepping returned. The sensitivity of the coarse sweep to such differences is the one noted above, and the 40 ps ceiling still needs its own look.
