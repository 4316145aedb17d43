# loop: first correction read before the pumps' charge had landed at ss

The ten-cycle run started 100 ps early at ss read a first vint step of -0.891 mV, under the sign reader's 1 mV floor, so `lock_sign` failed at ss (CI run of commit 72122ce, transistors). The late run read +2.33 mV, and the early run's cycle errors fell from -100 ps to -27 ps over ten cycles, so the loop corrected the right way.

Cause. The reader took the mean from 0.5 ns to 1.5 ns after the later edge of the first comparison as the node's value after the step. At ss the detector's pulses reach the pumps late (vp had not moved 0.34 ns after the early run's fb edge), and vint was still falling by 0.46 mV and 0.24 mV over the quarter ns from 0.5 ns. The window therefore read 85 % of the -1.055 mV step. The integral capacitor, enlarged against the hold droop (R38), had already made the early step small, so the part missed took it under the floor.

Fix. The window after the step now opens 1.0 ns after the later edge, where the quarter-ns means of vint lie within 0.05 mV of each other at ss, and the sign-only runs last 2.5 ns past that edge so that they span it. The loop bench at ss on commit 52b0b5f read -1.055 mV and -33.78 mV for the early run and +2.340 mV and +72.15 mV for the late one, sign +1 (`signoff sim`, schematic). The floors are unchanged. The early run of the corners other than tt is now read for its sign alone, since the late run's ten cycles give the count.
