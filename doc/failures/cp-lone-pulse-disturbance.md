# cp: lone UP pulses moved the UP current

With 1 pF on the dummy node, a 0.5 pF Miller capacitor from the UP gate to the dummy node and a 20 uA amplifier tail, `cp_match` at tt measured 549 uA in a 1 ns UP-only pulse against 441 uA in a DN-only pulse, although both pumps switched on together differed by under 1 %.

During a lone UP pulse the dummy node receives only the DN current and falls quickly. The Miller capacitor coupled that step straight onto the UP gate, and the fast amplifier followed it, so the UP current rose while the pulse lasted.

The dummy capacitor was raised to 5 pF, the UP gate was given 4 pF to vdd so that the Miller capacitor couples only about 10 % of the dummy step, and the amplifier tail was cut to about 1 uA, which slew-limits the gate. `cp_match` at tt then gave UP and DN within 1 % in lone 1 ns pulses from 0.5 V to 1.2 V.
