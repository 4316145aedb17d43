# bias: replica current follows the resistor corner

An LVT PMOS diode at 25 uA (w=2, l=2) runs near its zero-temperature-coefficient point. Fed from a fixed current, its source-gate voltage moved by +0.071 V at ss and -0.075 V at ff and by under 0.1 mV/K, so it was chosen to follow the varactor's C-V midpoint, which moves by 0.112 V with the corner.

In the bias cell the same diode is fed from the bandgap mirror, whose current is the bandgap voltage over R2-type poly. `benches/bias_ac.sp` gave a current 17 % low at ss and 19 % high at ff, and the diode's overdrive turns that into about 0.05 V against the threshold shift. vgate came out at 1.319 V (tt), 1.291 V (ss), 1.310 V (ff), 1.350 V (ss at -40 C) and 1.283 V (ff at 125 C), so it moves by 0.04 V of the midpoint's 0.22 V between ss and ff and does not track it.

vgate is now set near 1.32 V at tt, about 0.15 V above the midpoint seen from the centre of the vp window (0.9 V plus 0.275 V). Above the midpoint, the full-swing gain changes less with the bias. With a fixed ideal vgate of 1.30 V and 128 fingers, the loaded Kp was 86.3, 75.0 and 87.7 MHz/V at tt, ss and ff, a spread of 1.17. A fixed 1.175 V gave 64.6 MHz/V at ss and 91.6 MHz/V at ff, a spread of 1.42. A current source independent of the resistor corner would let the diode follow the midpoint and is not yet designed.
