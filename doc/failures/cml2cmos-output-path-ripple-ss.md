# cml2cmos: output path over its ripple share at ss

With 30 mV pp at 20 MHz on vdd and `clk_rail` in place, the delay from the I latch crossing to the rising edge of clk_0 moved by 1.01 ps pp at ss (33.7 ps/V of vdd), against a share of 0.8 ps (27 ps/V). The same run gave 0.73 ps pp at tt. Both come from `ripple.paths`, with the converters alone on the rippled supply and the divider on a quiet copy of bias and rail.

The converter moves by 406 ps/V of `vdd_clk` at ss, because its two CMOS stages run from about 1.48 V at 125 C, and `clk_rail` rejects only 22 dB at 20 MHz there (0.079 V/V). Extra decoupling does not help, since an AC sweep of the rail at ss gave 20.7 dB as drawn, 20.8 dB with three times the capacitance on nmid and 21.6 dB with twice the capacitance on `vdd_clk`. The share needs about 2 dB more rejection, or a converter with less delay on its supply. This is not fixed yet.
