# cml_div2: clock bias too high for the device rating

The clock gates were first biased from a stack of a tail replica and a clock replica diode, which set the bias at 1.73 V. With 0.48 V of clock amplitude after the capacitive divider, the clock gates peaked at 2.2 V against the substrate, over the 1.98 V rating, in the development run `divider scratch` at tt. The clock replica diode was replaced by a 9.5 um high-resistance poly resistor carrying 50 uA, so the bias is one tail Vgs plus about 0.45 V (1.32 V at tt). The largest terminal-pair voltage in the divider is now 1.82 V at tt, 1.83 V at ss and 1.92 V at ff in `benches/divider_tran.sp`.
