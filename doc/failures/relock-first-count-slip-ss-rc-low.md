# relock: a slipped first count at ss, 1.71 V, 125 C with low passives

In the crossings run of the relock bench on commit 9a8699d (`signoff sim benches/crossings.toml relock`, schematic), the crossing ss_rc_low at 125 C stopped in the phase search's first pair of wake runs, at reference delays of 0 ps and 250 ps. One of them had no feedback edge within half a reference period of the reference edge at 27.03 ns, so the divider's first count slipped. The same process, supply and temperature with the other passives (`ss_cold_rc_high` and `ss_cold` run at 125 C) read first errors of -278.1 ps to +284.5 ps and -275.1 ps to +287.4 ps, and the divider has no resistor or capacitor of the kit. The lock point differs, so the oscillator's band and the state of the filter at wake differ.

## Cause

Not found. The divider_tran block bench of the same crossings run read a release offset of 0.6074 ns at `ss_cold_rc_high`, one 2.0 GHz period later than before, which may be the same slip. The wake runs' records are kept in the run folder of that crossing. A slip of the first count was met before at `ss_cold` with a faster polarity stage in the release line (failure note: first comparison late at ss and 125 C), which points at the release margin at ss and 125 C.

## Fix

None yet. The crossing stays open in `signoff/pending` under crossings.
