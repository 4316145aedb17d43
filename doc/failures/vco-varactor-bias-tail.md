# vco: varactors biased on the flat tail of their C-V curve

The first cut biased the coupled side (c0) of every varactor at a fixed 0.85 V from the bias cell's divider tap, against vp or vint near 0.9 V on the well (c1). On the loaded oscillator at the code nearest 4.0 GHz, Kp was 36.8, 20.5 and 40.9 MHz/V at tt, ss and ff, a spread of 2.0.

`benches/varactor_cv.sp` puts the midpoint of the kit varactor's C-V curve at V(c0) - V(c1) = 0.275 V at tt, 0.387 V at ss and 0.163 V at ff, and the same at either temperature, because the kit moves the curve with the process corner only. The fixed bias sat 0.3 V down the flat tail at tt and 0.44 V down at ss, so the ss gain fell furthest. The gate swing also spreads the curve. About 0.5 V of amplitude reaches each varactor, so the full-swing gain is near the capacitance step over the swing rather than the small-signal slope.

vgate now comes from a replica in the bias cell, near 1.3 V at every corner (see "bias: replica current follows the resistor corner"). The vp group grew to 144 fingers a side with 720 fF coupling. With the core changes of "vco: start-up gain lost to the varactors' new bias", loaded Kp is 101.4, 83.9 and 100.6 MHz/V at tt, ss and ff, a spread of 1.21, and 80.0 MHz/V at ss and -40 C and 103.8 MHz/V at ff, 125 C and 1.71 V.
