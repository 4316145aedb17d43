# vco: high edge short with fast devices and high capacitors

`make crossings` ran the `osc` bench at ff with the kit's high resistor and capacitor corner, 1.89 V and -40 C. Code 0 at the top of the tuning window reached 4.062 GHz, against the 4.10 GHz that the range row asks for. The three sign-off corners give 4.150, 4.128 and 4.205 GHz.

A large share of the tank's capacitance is MIM (the bank, the varactor coupling and the drain trim), so the capacitor corner moves the whole range. At ss the low capacitor corner raised the top to 4.245 GHz against 4.128 GHz with high capacitors, a shift of 2.8 %. The low end keeps a wide margin (3.32 GHz against 3.90 GHz), so fixed capacitance worth about 60 MHz can be taken out of the secondary.

Not yet fixed. The crossing stands in `signoff/pending` until the tank is retuned and the osc rows are run again at every corner.
