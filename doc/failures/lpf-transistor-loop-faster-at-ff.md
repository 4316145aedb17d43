# lpf: the transistor loop at ff ran faster than the model, near 5.2 MHz

With the filter of commit 9f8d99e (5.7 kohm), the model bench on the loaded gains read 4.318 MHz to 4.634 MHz at ff and 4.435 MHz to 4.796 MHz at ff, 1.89 V, 125 C with coil Q 10 (`ff_hot`), inside the window. The transistor loop settled faster than that model. Twenty small-start cycles on transistors (the cycles bench, schematic, circuits of commit ae8f947) lay within 7.57 % of the start of the model's prediction at ff and 4.30 % at `ff_hot`, with the model on the loaded gains. On the ideal-source gains of the twin pairs the same cycles read 15.31 % and 8.70 %. One factor on Kp and Ki together, fitted to the cycles by least squares, came to 1.135 at ff and 1.075 at `ff_hot`. Carried to every lock point, it put the crossover at 5.18 MHz and 5.10 MHz at vint 1.20 V.

Cause. The read window was checked first. Scratch runs of the loaded decks, each from its own operating point, gave Kp within 1.2 % of the 10 ns to 20 ns window over every window from 4 ns to 60 ns after start (125.2 MHz/V to 126.7 MHz/V at ff, code 18, and 131.7 MHz/V to 132.7 MHz/V at `ff_hot`, code 17), so the read window is not the cause. The ideal-source decks read from 4 ns to 60 ns gave 101.7 MHz/V to 104.2 MHz/V at ff, so the gain that vp's ripple adds is real and lasts. A factor on the fast share of Kp alone did not bring the model to the cycles. The factor is largest at ff, where vp carries the most second-harmonic ripple (57 mV pp against 37 mV at `ff_hot`). The loop bench at tt reads a factor of 1.095 as well (CI run of commit 45a6f19), so part of the gain that the model misses is not the ripple's, and it has not been found. The filter had been sized so that ff read 4.634 MHz, which left no room for it.

Attempts, each a scratch run of the bandwidth bench (model on schematic block runs).

1. vph at 0.78 of vgl instead of 0.87. At ff the loaded Kp came within 1.03 % of the ideal-source gain (115.9 against 116.5 MHz/V), so the ripple no longer moved it, but the loaded Kp at ss fell from 96 MHz/V to 78 MHz/V and the crossover at ss from 3.280 MHz to 2.713 MHz, under the window. At `ss_cold` it read 3.086 MHz.
2. vph at 0.82 of vgl. The loaded Kp at ff read 8.25 % over the ideal-source gain, the crossover at ff 4.415 MHz and at `ss_cold` 3.163 MHz. With the trend of the first attempt ss would fall near 3.0 MHz. Not kept.
3. The filter resistor at 5.33 kohm, which lowers Ip R by 6.5 % at every corner and moves the pole at tt from 15.7 MHz to 16.7 MHz.

Fix. XR1 is 22.9 um long, 5.33 kohm. `signoff sim` of the bandwidth bench on commit acd10aa, and at ff on commit 6a01aa0 with the same circuits (model, schematic block runs), read 3.587 MHz at tt, 3.109 MHz at ss, 4.406 MHz at ff, 3.059 MHz at `ss_cold`, 4.468 MHz at ff, 1.71 V, 125 C and 4.549 MHz at `ff_hot`, with at least 61.84 degrees. The cycles bench on the same filter read 7.47 % at ff and 4.72 % at `ff_hot` against the model, with gain factors of 1.140 and 1.085, which give 4.953 MHz and 4.884 MHz at the worst lock point.

Not fixed. The window has little room left at either end: 3.059 MHz in the model at `ss_cold` and vint 0.50 V, and 4.953 MHz with the fitted factor at ff and vint 1.20 V. The model still misses part of the gain at ff, which only the fitted factor carries.
