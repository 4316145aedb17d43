# vco: slow wake through the tail filter

With a 27 kohm and 390 fF tail-gate filter, the oscillator took 75 ns from en rising to 90 % of its amplitude in an enable run at tt, close to the 100 ns start-up wait of the wake sequence.

On wake the 50 uA bias current must charge the filter capacitor and the gate of the 220 um tail device, and the filter's time constant came on top of that slew.

The filter is now 13 kohm with 98 fF, which still sits far below twice the oscillation frequency. `benches/vco_enable.sp` gives a wake time of about 34 ns at tt.
