# model: frequency step slower than the transistor loop at ss and ff

The `loop` bench compares the model's response to a 0.5 % reference frequency step with the settling deck's (transistor detector, pumps and filter around the behavioural oscillator). At ff the largest difference was 27.3 % of the transistor response's 134 ps peak, and 22.4 % at ss, against 7.8 % at tt. The phase step agreed within 9 % at every corner.

Cause. The model took Ki across the whole vint window (0.5 V to 1.2 V), 80.9 MHz/V at ff. The frequency step moves vint from its lock point at 0.885 V to 1.061 V, where the varactor's C-V curve is steeper: the transistor loop needed 0.176 V for 20.6 MHz, about 117 MHz/V. The model's integral path was therefore slower, and 30 cycles after the step its error was 53.6 ps against the transistor loop's 31.1 ps. At tt the lock point sits at 0.79 V, where the slope is close to the full-swing figure.

Fix. In the step runs the model's oscillator follows the fitted tuning surface about the lock point (`model.Tuning`, quadratic in vp and vint), and the time step integrates it in closed form. The loop rows (bandwidth, margin) still take both gains at full swing. Re-reading the saved transistor step runs of the `loop` bench at ss and ff (the runs of the commit before this fix) against the model on the surface gave 12.6 % at ss, 4.9 % at ff and 6.2 % at tt for the frequency step, and 2.8 %, 2.6 % and 1.7 % for the phase step; the script was a scratch re-read. The `loop` bench itself, in the CI run of commit 5746bff, read 6.2 %, 13.1 % and 5.9 % for the frequency step and 1.7 %, 2.1 % and 2.5 % for the phase step at tt, ss and ff.
