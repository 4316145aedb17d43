# clk_rail: one native follower cannot reach 20 dB

A single nfet_03v3_nvt follower with its gate on filtered vdd gave only 4 dB to 11 dB of rejection at 20 MHz, because with the gate at vdd the device is in triode. Moving the gate down to 0.8 vdd raised it to about 18 dB at best, limited by the drain-induced barrier lowering of the l=0.5 device, and even 1 nF of decoupling left the slow corner at 19.7 dB. Longer native devices (l=0.9, and the 5 V native) reject over 30 dB but drop 0.45 V to 0.5 V, since the body sits at vss. The cell then stacked two l=0.5 native followers with gates at 0.90 vdd and 0.85 vdd, which gave 21 dB at ss and 26 dB at tt with 1.46 V at 9.3 mA at the slow corner. Shown by follower sweeps over width, gate ratio and decoupling at tt, ss and ff before `clk_rail_ac` was written.

The stack is kept, but its gates are now servoed (see the note on rejection collapsing when fast and hot). A single l=0.5 follower was checked again with ideal gate drive holding its output at 1.48 V, with 0.23 V across it at 1.71 V and 6 mA into 270 pF. It rejected 16.7 dB at ss, 18.4 dB at ss and -40 C and 15.6 dB at ff and 125 C, so one follower still cannot reach 20 dB.
