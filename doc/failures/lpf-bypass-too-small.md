# lpf: bypass too small for the pumps' compliance

After the filter was rescaled to the measured oscillator gains (Kp 33 MHz/V, Ki 78 MHz/V at tt), R became 47.5 kohm and the vp bypass was cut to 20 fF, so that with about 0.12 pF from the varactor and wiring the pole sat near 6 fc. In the ten-cycle run a 69 ps error then swung vp from 0.87 V to 1.11 V and back to 0.71 V within one comparison, and vp rode about 40 mV of oscillator ripple.

Ip times R must be 2.4 times the planned value because Kp is under half of the plan, and the swing for a given pulse width grows with it. Swings of that size leave the 0.5 V to 1.2 V range over which the pumps are matched.

The bypass stays at 0.24 pF, which puts the pole near 2.5 fc. The phase margin this leaves is for the model bench to confirm.
