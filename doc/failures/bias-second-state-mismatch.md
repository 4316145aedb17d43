# bias: second operating point under mismatch

In the `spe` lock decks, a DC solution reached by source stepping left the bias at its second operating point at some tt mismatch samples: the core at low current and vref near 0.47 V, against 0.84 V to 0.99 V at the normal point. vp sits on vref at the operating point, so those runs locked around the wrong tuning point, and an earlier CI run printed static errors from 13 such lock points without noticing.

The start-up mend of the bias was checked without mismatch only. A 1 us supply ramp of the decks of samples 1 and 8 came up at the normal point, so the low state is a second solution of the DC equations that a stepping method can reach.

The `spe` bench now rejects a run that begins with vp more than 0.2 V from 0.9 V and runs that point again. A supply ramp of 50 us later showed the same state in the bias alone, as described in "bias: low state after a slow supply ramp", where the start-up fix is given.
