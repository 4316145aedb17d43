# spe: operating point that misses its integral-node start

In mismatch sample 1 at ss, the lock deck of `spe` at vint 0.50 V could not find its operating point. Every gmin and source stepping attempt ended on a singular matrix at the rail divider node `xrail.ng2`, and ngspice fell back to a transient operating point, which ignores `.ic`. vint then started at 0.35 V instead of 0.50 V. The first version of the bench did not check the start and would have reported a static error at the wrong tuning voltage.

Every lock point now checks that its run begins at its own vint, and a point that misses is run again once with `.option gminsteps=100`. That rescued every miss seen except this one, which still fails, so the sample ends with an error rather than a wrong figure. A nodeset on vint and source stepping alone did not help either.

Not yet fixed. The singular node sits between two 600 kohm poly dividers and two 20 pF MIM capacitors in `clk_rail`, so the next step is to find why the stepping loses that node at this mismatch draw.
