# lpf: crossover centred at 3.9 MHz leaves ff on the 3 MHz limit

The plan centres the crossover near 3.9 MHz at tt, so that the spread of Kp over the corners fits the 3 MHz to 5 MHz window. With the loop read at its lock points, the window itself spreads the crossover as well. At tt the local slopes gave 4.17, 4.50 and 4.88 MHz at vint 0.50, 0.85 and 1.20 V with the filter of that time, a ratio of 1.17 from the integral path alone.

Cause. The crossover falls with Kp toward ff, where Kp is about 88 MHz/V against 107 MHz/V at tt, and at ff the integral curve is flat at vint 0.50 V, so that point has the proportional path alone. Re-reading the block runs of the model bench with the present filter (a scratch script, fit without the centre point) gave the lowest crossover at ff and vint 0.50 V, 3.34 MHz, and the highest at tt and 1.20 V, 4.71 MHz, with tt's centre point at 4.34 MHz. Scaled to a tt centre point of 3.9 MHz, the ff point would fall to 3.00 MHz, on the limit.

Fix. `Ip * R` was kept near its old value (proportional pump 611 uA, R 12.8 kohm), which centres the span over the corners and lock points on the window, near 3.97 MHz in the geometric mean. At ss_cold the feedback-delay deck found no fb edge, so its bench gave no figure. Its other block runs, read with tt's loop delay in place of its own, gave 3.54 MHz to 4.21 MHz and Kp near 95 MHz/V. The crossings, with Kp up to 116 MHz/V, do not fit in the window by centring alone. They need the pump trim or the linearised integral varactor of the plan.
