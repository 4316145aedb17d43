# vco: Kp on the slope of its curve, moved by the resistor corner

With the varactor bias on 3.7 kohm from vgl, the bandwidth bench read 2.69 MHz to 2.96 MHz at ff (1.89 V, -40 C, low resistors and capacitors) and 4.12 MHz to 4.44 MHz at ff with high resistors and capacitors (commit f681111 with the local Kp of the twin pairs, schematic). The local Kp at vp 0.90 V read 67.8 and 112.5 MHz/V at those two points, a ratio of 1.66 between two corners of the same process and temperature.

Cause. vgate follows the resistor corner. The replica diode's current is the bandgap voltage over a poly resistor, and at its density the diode's voltage moves 0.11 V between low and high resistors (1.309 V and 1.197 V at ff, -40 C, from the bias_start deck). A scan of the loaded oscillator over vp at vint 0.88 V shows why that mattered: the large-signal Kp rises from the foot of the varactor's curve to a plateau about 0.15 V above vref (tt 111 MHz/V from vp 1.00 V up, ff 116 MHz/V from 1.05 V up), and vp 0.90 V sat on the rising part, where Kp fell to 67 MHz/V at ff with vgate 0.11 V high.

Fix. The vp group's coupled nodes return to vph, 0.87 of vgl from a tap of the vlow divider and a third buffer, so vref lies at the start of the plateau. The same scan on the new bias read Kp 111.3, 119.0 and 127.0 MHz/V at vp 0.90 V at tt, ff and ff with high resistors, flat within 3 % from vp 0.80 V to 1.05 V at tt. The integral groups keep vgl and vlow, so the window and the drift after calibration are unchanged. The filter resistor fell from 12.8 kohm to 12.0 kohm to bring the crossover at tt's centre lock point back near 4 MHz.
