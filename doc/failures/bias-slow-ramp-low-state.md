# bias: low state after a slow supply ramp

## 1. Symptom

The `bias_ramp` bench ramps vdd from zero through 2 ohm, once in 1 us and once in 50 us, and reads vref and the pump bias current 25 us after the slow ramp ends. Every sample came up at the normal point from the 1 us ramp. From the 50 us ramp, 19 of the 80 draws (tt 2, ss 0, ff 8, ss_cold 9) settled with vref between 0.43 V and 0.51 V and the core near 24 uA to 32 uA, against vref 0.84 V to 0.96 V and 40 uA to 64 uA at the normal point.

## 2. Cause

In the low state both PNPs are nearly off, na and nb sit on their R2 resistors, and R1 carries no current (nb equals nq within 1 mV). With the PNPs off, mismatch of the core mirror and of the R2 pair gives nb - na in proportion to the current, and at about half the normal current it equals the offset built into the amplifier (XMA2 drawn 12 % wider). The amplifier then holds that point. The start-up released on na, which in the low state sits near 0.6 V, close to its own release level. start therefore rested half up (0.42 V to 0.79 V) and pulled too little on vbp. A slow ramp follows the DC solution into this state, and a fast ramp overshoots past it.

## 3. Attempts that did not hold

Drawing XMS3 and XMS4 at up to 38 times their W/L did not help, because the amplifier absorbed the extra pull on vbp and start settled lower. A release taken from a replica of the core current on an R2-type resistor also failed. With a diode-connected stage under XMS2, its threshold at ss_cold sat at the replica's normal level and left start at 0.78 V in the normal state. With a resistor tap in place of the diode, the lvt threshold at ss_cold was higher than the tap's normal level.

A pull-down on nb (XMS8) while start was up moved the amplifier input on R2 alone and cleared most draws, but 8 of 80 stayed low from the slow ramp (ff samples 7, 12, 16 and 17, ss_cold samples 5, 7, 12 and 17). The na release at -40 C (about 0.62 V) lay below the low state's own na (about 0.63 V), so no pull-down strength could finish the start.

## 4. Fix

The start-up now senses the current in R1, which is zero in the low state and VT ln(8)/R1 at the normal point (nb - nq of 47 mV at ff -40 C, 60 mV at tt 27 C and 80 mV at ss 125 C in the runs of section 5). A small comparator (XMS6, XMS7, tail XMS9, loads XMS10 and XMS11) compares nb with nq. The nq input is drawn twice as wide and both inputs run in weak inversion, so the trip point is n VT ln(2). This is about half of the normal nb - nq and is PTAT like it, so the margin holds from -40 C to 125 C. Its output nso drives XMS2, which pulls start down only when R1 conducts. XMS5 still keeps start up until vbn exists. XMS8 and the na release were removed, because a pull-down on nb while start is up would hold nb - nq negative and lock the start-up on.

The comparator tail is mirrored from vbn and grows several times over while start is up. A first version with regular PMOS loads (w=2, l=4) collapsed into triode at that current at ss_cold, so nso stayed low and start held the core at 180 uA to 194 uA (vref 1.32 V to 1.34 V in all 20 ss_cold samples). The loads are now lvt PMOS (w=4, l=2) and the tail is w=1, l=8, which leaves nso within 0.06 V of the supply in the normal state in the runs of section 5.

## 5. Normal operating point

The normal point is unchanged. The deck of sample 1 of each corner was run without mismatch, with the 50 us ramp, using the cell before and after the change. vref, vmid, the pump current, nb and nq agreed to six digits. The table below gives the settled start-up state of the new cell.

| Corner | vref (V) | vmid (V) | ib_cp (uA) | nb - nq (mV) | start (mV) | nso (V) | XMS3 (A) | XMS4 (A) | XMS1, XMS2 (uA) | XMS9 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.904 | 0.853 | 50.1 | 60.4 | 31 | 1.76 | 1.9e-13 | 1.7e-13 | 2.8 | 0.69 |
| ss, 1.71 V, 125 C | 0.899 | 0.848 | 41.7 | 79.6 | 32 | 1.67 | 1.5e-11 | 1.4e-11 | 2.1 | 0.51 |
| ff, 1.89 V, -40 C | 0.905 | 0.854 | 59.8 | 47.3 | 32 | 1.84 | 1.8e-15 | 1.7e-15 | 4.0 | 0.89 |

Once started, XMS3 and XMS4 carry only leakage (15 pA at most, at ss 125 C), so no current is injected into the core. The XMS1 pull-up current flows through XMS2 and XMS5 to vss, and the comparator draws under 1 uA. Neither path touches the core nodes, because the comparator senses nb and nq on gates only.

The `bias_start` bench of the crossing corners was run in `build/runs/bias_start_r1sense` (tt, ss_cold, ss_cold_rc_high, ff_hot_low, ss_rc_low, ff_rc_high, no mismatch). The table below compares it with the project's crossing table, which was made with the na release before XMS8 was added, at the corners both runs hold.

| Corner | ib_cp (uA) | vref (V) | t_start before (us) | t_start after (us) |
|---|---|---|---|---|
| tt | 50.11 | 0.904 | 0.819 | 0.741 |
| ss_cold_rc_high | 45.46 | 0.887 | 0.829 | 0.827 |
| ff_hot_low | 54.52 | 0.909 | 0.929 | 0.799 |
| ss_rc_low | 55.51 | 0.898 | 0.966 | 0.777 |
| ff_rc_high | 44.73 | 0.904 | 0.707 | 0.707 |

ib_cp and vref were the same in both runs. At ss_cold (low passives) the new run gave 60.7 uA, 0.889 V and 0.818 us.

## 6. Result

The `bias_ramp` bench was run with 20 mismatch samples at every corner, in `build/runs/bias_ramp_r1sense_cold2` (ff, ss_cold) and `build/runs/bias_ramp_r1sense_warm` (tt, ss). Every sample prints vref after both ramps, and all 160 values lie within the row's limits of 0.80 V to 1.00 V. The table below gives the spread of both ramps together at each corner.

| Corner | Samples in normal state | vref (V) | ib_cp (uA) |
|---|---|---|---|
| tt | 20 of 20 | 0.833 to 0.935 | 47.3 to 52.6 |
| ss | 20 of 20 | 0.823 to 0.934 | 38.9 to 43.7 |
| ff | 20 of 20 | 0.835 to 0.934 | 56.6 to 62.8 |
| ss_cold | 20 of 20 | 0.813 to 0.920 | 57.1 to 64.0 |

Each sample settled to the same vref after the 1 us and the 50 us ramp. Adding and removing devices moves the mismatch draws of every bias device after the start-up, so the samples are not the same draws as in section 3. The core devices come first in the cell and keep their draws. The lowest value (0.813 V, ss_cold sample 8) is a normal-state sample with 57 uA in the pump mirror.
