# vco: supply pushing through the primary's centre tap

With the secondary's centre tap (ct_g) fed through 240 kohm and 1.9 pF inside `vco`, the loaded oscillator (clk_rail, the divider and its six converters in place) at the code nearest 4.0 GHz was run with 15 mV peak at 20 MHz on vdd. The frequency moved by 111.7, 122.7 and 67.1 MHz/V at tt, ss and ff, against the 14 MHz/V share of the ripple row. The same ripple on the primary's tap (ct_d) alone gave 105.2, 120.2 and 60.6 MHz/V, so ct_d carries 90 % to 98 % of it. The static figure, from whole runs at vdd +30 mV and -30 mV, was 4.5, -21.1 and 19.6 MHz/V. It also carries vgate's own supply dependence through the uncascoded replica mirror (0.14, 0.28 and 0.07 V/V at tt, ss and ff in `benches/bias_ac.sp`), which the vgate filter removes at 20 MHz.

ct_g itself is not the cause. A 30 mV step on ct_g alone moved the frequency by -118, -242 and +23 MHz/V, because the gate step reaches every varactor and bank node through its coupling MIM faster than the 240 kohm bias resistors can hold them. The RC keeps that path out. With ct_g tied straight to vdd, the two paths partly cancel (-27, -117 and +55 MHz/V for the step), which is still outside the share at ss and ff. The divider's input coupling is not the drain path either, because the unloaded oscillator gave 137.7 MHz/V from ct_d at tt.

Not yet fixed. The drain tap needs about 20 dB of rejection at 20 MHz at ss, which a filtered supply of the `clk_rail` type for ct_d would give, at the cost of the drop across its follower on the drain swing.

The model bench now measures pushing as a phasor at 20 MHz from one loaded run with the ripple on every block's supply (`oscillator.pushing`). Its scratch runs at the code nearest 4.0 GHz gave 110.4 MHz/V at -3.1 degrees at tt, 115.5 MHz/V at -1.3 degrees at ss and 72.6 MHz/V at -2.5 degrees at ff, within 6 % of the step figures above. The supply ripple row stays in `signoff/pending` until ct_d has a shielded supply.
