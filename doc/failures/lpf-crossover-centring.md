# lpf: crossover centred at 3.9 MHz leaves the slow corners under 3 MHz

The plan centres the crossover near 3.9 MHz at tt, so that the spread of Kp over the corners fits the 3 MHz to 5 MHz window. With the loop read at its lock points, the window itself spreads the crossover as well. At tt the local slopes gave 4.17, 4.50 and 4.88 MHz at vint 0.50, 0.85 and 1.20 V with the filter of that time, a ratio of 1.17 from the integral path alone.

Cause. Kp at the sign-off corners runs from about 81 MHz/V (ss_cold) to 107 MHz/V (tt), a ratio near 1.32. Multiplied by the lock-point spread, the crossover spans about 1.55 of the 1.67 that the window allows. A hand estimate that scales the tt block figures by Kp puts ss_cold near 2.8 MHz and ff near 3.1 MHz at vint 0.50 V, if tt's centre lock point were set to 3.9 MHz.

Fix. `Ip * R` was kept near its old value (proportional pump 611 uA, R 12.8 kohm) so that the span over the four sign-off corners and three lock points is centred on the window, near 3.9 MHz in the geometric mean. The tt centre lock point then sits near 4.3 MHz and its 1.20 V point near 4.7 MHz. The crossings, with Kp up to 116 MHz/V, do not fit in the window by centring alone. They need the pump trim or the linearised integral varactor of the plan.
