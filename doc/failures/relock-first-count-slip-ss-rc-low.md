# relock: a slipped first count at ss, 1.71 V, 125 C with low passives

In the crossings run of the relock bench on commit 9a8699d (`signoff sim benches/crossings.toml relock`, schematic), the crossing ss_rc_low at 125 C stopped in the phase search's first pair of wake runs, at reference delays of 0 ps and 250 ps. One of them had no feedback edge within half a reference period of the reference edge at 27.03 ns, so the divider's first count slipped. The same process, supply and temperature with the other passives (`ss_cold_rc_high` and `ss_cold` run at 125 C) read first errors of -278.1 ps to +284.5 ps and -275.1 ps to +287.4 ps, and the divider has no resistor or capacitor of the kit. The lock point differs, so the oscillator's band and the state of the filter at wake differ.

## Cause

The divide-by-16 counted 17 on every cycle at that crossing, because stage 1's x1 did not fall fully on the weak clock that the feedback converter gives the counter at ss and 125 C (failure note: counts 17 at ss and 125 C on the clock rail). With high passives the rail sits a few mV higher, which kept the count at 16 there.

## Fix

Stage 1's clocked stack is wider, and `divider_count` holds the count at ss and at ss with low passives at 125 C. Relock has not been run at this crossing since the fix.
