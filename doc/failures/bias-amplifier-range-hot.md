# bias: core amplifier out of range at 125 C

The first core amplifier had a PMOS input pair. At 125 C its output could not rise past the tail node (about 1.27 V), while vbp had to reach about 1.2 V, so the loop opened. The current rose to 64.6 uA and na and nb differed by 35 mV. The amplifier now has an NMOS (lvt) input pair with PMOS loads, so vbp can swing to within a saturation voltage of vdd. A temperature sweep of the operating point at tt from -40 C to 125 C showed the fault and the fix (47 uA to 51 uA after the change).
