# vco: secondary tap still rising after the wake at ff and 125 C

The relock bench at ff and 125 C stopped before its wake runs. Its run of the oscillator from standby (code 18, vint 0.871 V) ended 150 ns after the enable with ct_g rising by 7.83 mV/us, over the 5 mV/us that the start drift reader allows on a slow node, so the bench could not take the frequency as settled (commit 028897f, schematic). The frequency itself had held within 0.02 MHz from 85 ns on.

Cause. A running oscillator drives a small DC current into the secondary's centre tap, about 100 nA at ff and 125 C against tens of nA at tt. The wake bypass holds ct_g at vdd, and once it opens ct_g rises toward vdd plus the current times the tap's resistor. It starts at the current over the tap's capacitance, whatever the resistor, so with 13 pF it rose by about 7.7 mV/us, and the 0.48 us time constant left most of that slope at the end of the run.

Fix. The tap's capacitance is doubled to 26 pF (two 79 um MIM squares) and its resistor halved to 18.5 kohm, which keeps the ripple filter's corner near 0.35 MHz and halves both the rise and the level it settles to. The same run at ff and 125 C on the changed circuit read a settled frequency within 0.03 MHz from 99 ns to 150 ns and passed the reader (scratch copy of commit 028897f with the change, schematic, 493 CPU-s).
