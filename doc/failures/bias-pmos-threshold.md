# bias: standard PMOS too slow for the mirrors

With pfet_01v8 mirrors (w=10, l=2) the core settled at about 24 uA with vbp at 0.37 V and the mirror devices in triode. A sweep of the device alone showed only 24 uA at 1.4 V of gate drive, because the standard PMOS threshold is near 1 V in this PDK. The mirrors, cascodes and amplifier loads were moved to pfet_01v8_lvt at w=20, l=1, which carry 50 uA with about 0.35 V across the main device. Shown by a tt operating point of the bias cell and a DC sweep of the single device.
