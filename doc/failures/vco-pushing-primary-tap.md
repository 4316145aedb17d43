# vco: supply pushing through the primary's centre tap

With the secondary's centre tap (ct_g) fed through 240 kohm and 1.9 pF inside `vco`, the loaded oscillator (clk_rail, the divider and its six converters in place) at the code nearest 4.0 GHz was run with 15 mV peak at 20 MHz on vdd. The frequency moved by 111.7, 122.7 and 67.1 MHz/V at tt, ss and ff, against the 14 MHz/V share of the ripple row. The same ripple on the primary's tap (ct_d) alone gave 105.2, 120.2 and 60.6 MHz/V, so ct_d carries 90 % to 98 % of it. The static figure, from whole runs at vdd +30 mV and -30 mV, was 4.5, -21.1 and 19.6 MHz/V. It also carries vgate's own supply dependence through the uncascoded replica mirror (0.14, 0.28 and 0.07 V/V at tt, ss and ff in `benches/bias_ac.sp`), which the vgate filter removes at 20 MHz.

ct_g itself is not the cause. A 30 mV step on ct_g alone moved the frequency by -118, -242 and +23 MHz/V, because the gate step reaches every varactor and bank node through its coupling MIM faster than the 240 kohm bias resistors can hold them. The RC keeps that path out. With ct_g tied straight to vdd, the two paths partly cancel (-27, -117 and +55 MHz/V for the step), which is still outside the share at ss and ff. The divider's input coupling is not the drain path either, because the unloaded oscillator gave 137.7 MHz/V from ct_d at tt.

The model bench now measures pushing as a phasor at 20 MHz from one loaded run with the ripple on every block's supply (`oscillator.pushing`). Its scratch runs at the code nearest 4.0 GHz gave 110.4 MHz/V at -3.1 degrees at tt, 115.5 MHz/V at -1.3 degrees at ss and 72.6 MHz/V at -2.5 degrees at ff, within 6 % of the step figures above. The supply ripple row read 7.65, 7.64 and 5.50 ps pp in the CI run of commit 5746bff.

Fixed by a shielded drain supply inside `vco`. A native NMOS (sky130_fd_pr__nfet_03v3_nvt, 800 um by 0.8 um) feeds ct_d as a follower, with its gate on vdd through 240 kohm and 9.5 pF of MIM, and 5 pF of MIM returns the drains' 2f0 current on ct_d. A scratch AC deck of the follower with a 4.4 mA load put 19.0 to 20.0 dB of rejection at 20 MHz between vdd and ct_d at the three corners. The follower drops 0.39 V, which lowered the oscillator's swing from 2.29 V to 1.60 V (differential peak, tt) and its frequency by 1.8 %, so both coils were scaled to 0.933 of their values to lift the bands by 3.5 %. The same pushing deck then gave 20.2, 12.5 and 17.6 MHz/V at tt, ss and ff, at codes 13, 12 and 18, with the code-63 low end swinging 1.63, 1.27 and 1.85 V. A wider follower (1600 um) with less drop gave 64 MHz/V at tt, because the 2f0 common-mode swing on ct_d pushed it into triode for part of each cycle. These are scratch runs of `oscillator.pushing` on the schematic.
