# tspc_div16: wake runs released before the feedback clock ran

In the relock bench at ff, 1.71 V, 125 C with low passives (commit 3e8fdc0), the transistor wakes read first errors of +41.7 ps, -208.2 ps and -333.3 ps at reference delays of 0 ps, 250 ps and 375 ps, and the early bound of -458.3 ps missed the 300 ps budget. The release bench of commit 0391292 on the same circuits put the window between -0.252 ns and +0.248 ns at that corner.

A copy of the 375 ps wake that also saved the clock path showed why. The wake decks hold the CML divider in reset until 0.35 ns and kick the oscillator at 1 ns. While the oscillator grew, the divider lost its reset state, and its outputs stayed within 1 mV of each other from 3 ns to 4 ns. At this corner its regeneration is slow, so it began to divide only near 7.5 ns and reached its full swing near 8 ns. Until then `clk_fb` moved by about 0.1 V about mid-rail. The release at 6 ns and 6.4 ns thus met a divide-by-16 that was not clocked, and the first fb edge came near 14.05 ns whatever the reference delay was. A constant fb edge gives errors that fall one ps per ps of delay, so the phase search read them as a valid window with one wrap.

On the chip the divider runs for about 100 ns between `vco_en` and the release, so only the deck was wrong.

## Fix

The wake decks now hold the divider's reset until 3 ns, when the oscillator has its full swing, so the divider divides from its reset state at once. A copy of the deck with the reset held to 2.5 ns divided from then on with `i_p - i_n` at its full 0.68 V, and `clk_fb` reached its full swing, 0.16 V to 1.37 V, by 5 ns. With the reset held to 2 ns the divider lost its state again at this corner. At tt and 125 C the converters held `clk_fb` high for about 2 ns after the reset ended and toggled from about 5 ns, so the release moved from 6 ns to 7 ns.

These copies were scratch runs of the bench's own decks (commit 3e8fdc0 at ff, 1.71 V, 125 C and commit 0c57030 at tt, 125 C) with only the reset and the saved nodes changed, schematic.

Each wake run also saves `clk_fb`, and the bench fails unless it toggles every 500 ps with at least 80 % of its later swing through the 2 ns before release, since no error read from the other signals can show an unclocked divider. The ten-cycle decks of the loop bench keep the earlier reset and release at 10 ns.
