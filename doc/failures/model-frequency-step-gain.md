# model: frequency step slower than the transistor loop at ss and ff

The `loop` bench compares the model's response to a 0.5 % reference frequency step with the settling deck's (transistor detector, pumps and filter around the behavioural oscillator). At ff the largest difference was 27.3 % of the transistor response's 134 ps peak, and 22.4 % at ss, against 7.8 % at tt. The phase step agreed within 9 % at every corner.

The model takes Ki across the whole vint window (0.5 V to 1.2 V), 80.9 MHz/V at ff. The frequency step moves vint from its lock point at 0.885 V to 1.061 V, where the varactor's C-V curve is steeper: the transistor loop needed 0.176 V for 20.6 MHz, about 117 MHz/V. The model's integral path is therefore slower, and 30 cycles after the step its error is 53.6 ps against the transistor loop's 31.1 ps. At tt the lock point sits at 0.79 V, where the slope is close to the full-swing figure.

Not yet fixed. The next attempt runs the model's oscillator on the fitted tuning surface rather than on two constant gains.
