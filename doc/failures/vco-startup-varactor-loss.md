# vco: start-up gain lost to the varactors' new bias

With vgate raised to about 1.3 V and the vp group at 144 fingers a side, `benches/vco_loop.sp` gave a loop gain of 1.83 at ss, code 63, under the 2.0 that start-up needs at the slow corner. The same bench with an ideal 0.85 V on vgate gave 2.10.

The kit model's series resistance rises in accumulation, so at the new bias both varactor groups sit where their Q is lowest, and the larger vp group adds to that loss.

A 320 um core pair with a 96 times tail gave 2.12, but its drain junctions pulled code 0 down to 3.94 GHz to 4.04 GHz over the tuning window at tt, below the top of the range.

The pair is now 300 um, the tail mirrors the bias 96 times, and the drain MIM shrank from 2 um to 1.4 um to give back part of the added drain capacitance. The loop gain at code 63 is 2.04 at ss, 3.75 at tt and 6.31 at ff. In `benches/tank_ac.sp` the second peak now sits at 2.99 to 3.20 times the first over codes 0, 31 and 63 at every corner, where the 260 um pair gave 3.00 to 3.12, and is highest at code 63.
