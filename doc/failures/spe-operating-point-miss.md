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

The step and frequency runs of `loop` still put the `.ic` on out_i and do not check their start.
