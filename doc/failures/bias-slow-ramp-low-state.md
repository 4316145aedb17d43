# bias: low state after a slow supply ramp

The `bias_ramp` bench ramps vdd from zero through 2 ohm, once in 1 us and once in 50 us, and reads vref and the pump bias current 25 us after the slow ramp ends. Every sample came up at the normal point from the 1 us ramp. From the 50 us ramp, 19 of the 80 draws (tt 2, ss 0, ff 8, ss_cold 9) settled with vref between 0.43 V and 0.51 V and the core near 24 uA to 32 uA, against vref 0.84 V to 0.96 V and 40 uA to 64 uA at the normal point.

## Cause

In the low state both PNPs are nearly off, na and nb sit on their R2 resistors, and R1 carries no current (nb equals nq within 1 mV). With the PNPs off, mismatch of the core mirror and of the R2 pair gives nb - na in proportion to the current, and at about half the normal current it equals the offset built into the amplifier (XMA2 drawn 12 % wider). The amplifier then holds that point. The start-up sees na near 0.6 V, close to the level that releases it, so start rests half up (0.42 V to 0.79 V) and pulls too little on vbp. A slow ramp follows the DC solution into this state, and a fast ramp overshoots past it.

Drawing XMS3 and XMS4 at up to 38 times their W/L did not help, because the amplifier absorbs the extra pull on vbp and start settles lower. A release taken from a replica of the core current on an R2-type resistor (I times R2, the bandgap voltage at the normal point) was also tried. With a diode-connected stage under XMS2, its threshold at ss_cold sat at the replica's normal level and left start at 0.78 V in the normal state, and with a resistor tap in place of the diode the lvt threshold at ss_cold was higher than the tap's normal level.

## Fix

XMS8 (lvt, w=1, l=1) pulls nb down while start is up. This moves the amplifier input on R2 alone, where tens of millivolts need only a microamp, in place of fighting the amplifier at its output. At the normal point start is below 0.06 V, and XMS8 leaks nanoamps into nb, whose impedance is about 3 kohm there.

## Result

The same bench after the change left 8 of the 80 draws in the low state from the slow ramp (ff samples 7, 12, 16 and 17, ss_cold samples 5, 7, 12 and 17), and none at tt or ss. Adding a device moves the mismatch draws of every bias device after it, so the samples are not the same draws as before. The core devices come first in the cell and keep their draws.

In the remaining draws start rests near 0.42 V, where XMS8 barely conducts at -40 C. The start-up releases at na near 0.62 V at -40 C, below the current at which the core leaves the low state by itself, so a stronger pull-down alone cannot finish it. The release must move to a level with the right temperature slope, above the low state's na at -40 C (about 0.63 V) and below the normal na at 125 C (0.60 V at ss), or the start-up must sense the current in R1, which is zero in the low state and VT ln(8)/R1 at the normal point. The row `bias_ramp_vref` stays open until then.
