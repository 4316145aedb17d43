# vco: high edge short with fast devices and high capacitors

`make crossings` ran the `osc` bench at ff with the kit's high resistor and capacitor corner, 1.89 V and -40 C. Code 0 at the top of the tuning window reached 4.062 GHz, against the 4.10 GHz that the range row asks for. The three sign-off corners give 4.150, 4.128 and 4.205 GHz.

A large share of the tank's capacitance is MIM (the bank, the varactor coupling and the drain trim), so the capacitor corner moves the whole range. At ss the low capacitor corner raised the top to 4.245 GHz against 4.128 GHz with high capacitors, a shift of 2.8 %. The low end keeps a wide margin (3.32 GHz against 3.90 GHz), so fixed capacitance worth about 60 MHz can be taken out of the secondary.

The shielded drain supply then lowered every band by about 1.8 %, and took the top at ss to 4.081 GHz. Both coils were scaled to 0.933 of their values, which keeps the class-F ratio and lifts every band by 3.5 %. The osc bench then read 4.236, 4.224 and 4.272 GHz at the top and 3.529, 3.457 and 3.637 GHz at the bottom at tt, ss and ff (`signoff sim` runs, schematic). The crossing itself has not been run again, so it stays in `signoff/pending`.
