# cml_div2: output common mode carried the supply ripple

With the divider's load resistors on the raw rail, 30 mV pp at 20 MHz on vdd put 28.7 mV pp of 20 MHz common mode on the I outputs at tt, and the delay from the drain crossing to clk_0 moved by 1.10 ps pp in `benches/ripple_paths.sp`, against a 0.4 ps share for this path. The first loop's runs of the same bench gave 1.6 ps pp at ss. The converter's input pair limits in triode at the clock peaks, so its delay follows the input common mode, and the divider handed it the whole vdd ripple while `clk_rail` filtered only the converters' own supply.

The divider's supply port is now tied to `vdd_clk`, so its outputs carry the rail's filtered ripple instead. The tail currents set the divider's current on either rail, so the power drawn from vdd did not rise. At tt `benches/divider_tran.sp` gave 5.81 mW for the divider on `vdd_clk`, and a copy of it with the divider on vdd gave 6.18 mW. The six converters drew 8.65 mW against 9.19 mW, and the rail fell from 1.510 V to 1.489 V.

With the divider on `vdd_clk`, `ripple.paths` gave the common-mode path (divider alone on the rippled supply, converter delay from the I latch crossing to clk_0) as 2.07, 2.83 and 1.41 ps/V of vdd at tt, ss and ff, that is 0.062, 0.085 and 0.042 ps pp for 30 mV pp. The divider's own delay added 0.016, 0.040 and 0.007 ps pp. `benches/divider_tran.sp` still divides by 32 from the 4.0 GHz drive at every corner, with quadrature errors of 0.13, 0.12 and 0.11 degrees.
