# vco: varactor fingers too wide for 4 GHz

The first varactor groups used single `sky130_fd_pr__cap_var_lvt` devices 40 um wide and 0.5 um long. In `benches/vco_tran.sp` at tt, code 31, the frequency fell by 14 MHz when vint went from 0.50 V to 1.20 V, so the integral gain was small and of the wrong sign, and the gate amplitude moved from 0.76 V to 0.99 V.

The kit model's gate and well resistance scale with the finger's width over its length. An AC run at 4 GHz gave a Q of 0.5 to 2.7 for that device in accumulation, so its capacitance was hidden behind its resistance and its loss set the amplitude. The amplitude change then moved the other nonlinear capacitances more than the varactor moved the tank.

The groups are now built from fingers 1 um wide and 0.25 um long (the kit's minimum length is 0.18 um), counted by the model's `vm`. Their Q is 6 to 10 in the transition and 60 to 80 in depletion. The same run then gave an integral gain of +75 MHz/V.
