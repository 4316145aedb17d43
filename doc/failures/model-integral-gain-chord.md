# model: margin read from the chord of the integral curve

The model bench took Ki as the chord of the fitted tuning surface across the whole vint window (0.50 V to 1.20 V) and Kp as the chord across vp 0.70 V to 1.10 V. At tt that gave 4.49 MHz and 64.8 degrees, with Ki 88.9 MHz/V.

Cause. The integral curve is not straight. On the surface fitted at tt (code 13), the local slope of vint runs from about 1 MHz/V at 0.50 V to about 177 MHz/V at 1.20 V, while Kp stays within 104 MHz/V to 110 MHz/V. At vint 1.20 V the zero moves up toward the crossover. With the filter of that run (R 16.5 kohm, both pumps 503 uA) the margin there was 57.6 degrees at tt, under the 58 degrees that the plan sets. At ff (code 18) the surface is more curved still. Its local slope is 204 MHz/V at 1.20 V, and the quadratic turns to -49 MHz/V at 0.50 V, below zero.

Fix. The model bench now prints bandwidth and margin as the worst over the lock points vint 0.50, 0.85 and 1.20 V, each with the surface's local Kp and Ki at vp 0.90 V. The bandwidth row has two limits, so its worst is the crossover nearest either of them. Ripple and jitter are taken at their largest over the same points. Where the quadratic turns below zero, Ki is taken as zero, because a varactor's curve cannot fold back, and the fitted slope is printed beside it. The proportional pump was raised to 611 uA and the filter resistor cut to 12.8 kohm, which lifts the pole by about 1.27 and keeps `Ip * R` within 5 % of its old value.

Not fixed at ff. Re-reading the block runs of one model bench at each corner with this code (a scratch script, with a fit that lacked the centre point, which the bench does not keep) gave at tt 4.02, 4.34 and 4.71 MHz and 77.6, 67.5 and 59.9 degrees at the three lock points. At ff it gave 3.34, 3.75 and 4.52 MHz and 81.0, 65.1 and 50.3 degrees, so the margin at vint 1.20 V misses 55 degrees. The pump and resistor cannot recover it without pushing tt's crossover past 5 MHz. The linearised integral varactor of the plan (groups biased at staggered voltages) would.

Second fix. The split integral varactor made the curve flatter but not straight. On the model bench at ff on that design (run folder `build/runs/model_ff_sscold`, schematic) the local Ki was 49, 112 and 176 MHz/V at the three lock points, and the margin at vint 1.20 V was 53.1 degrees, with the integral pump at 602 uA at that corner. The integral pump's sink was cut from 90 um to 67.5 um (375 uA at tt), which moves the zero down against the crossover. The model bench at ff then read 3.42, 3.76 and 4.12 MHz and 72.4, 63.9 and 58.0 degrees (run folder `build/runs/model_ii375`, schematic).
