# tank: second peak off three times the first

With equal 3.5 nH coils, a coupling of 0.72 and a 120 um core pair, `benches/tank_ac.sp` at tt, code 31 gave a second peak at 3.45 times the first. Widening the pair to 260 um for start-up then moved the ratio further, to 3.78 with 4 nH coils.

The drain capacitance of the core pair, the divider load and the coil ends already exceed what the primary needs for the class-F ratio, so the drain MIM could not be enlarged enough to pull the second peak down.

In the step-down transformer the ratio is set by the coupling and a small drain MIM. With a 5.5 nH primary, a 1.0 nH secondary, a coupling of 0.73 and 8 fF across the drains, `benches/tank_ac.sp` gives 3.02 at tt, code 31, and 3.00 to 3.12 over codes 0, 31 and 63 at every corner.
