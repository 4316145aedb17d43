# cp: pumps mismatched for microseconds after enable

The first ten-cycle run on transistors (`loop` at tt) started 69 ps late and then drifted later every cycle, to 408 ps after ten comparisons, so `correction_sign` read -1. vint fell by about 10 mV a cycle, which is about 240 ps of net DN charge in each comparison, although the detector's UP pulse was 17 ps longer than its DN pulse.

The detector and pumps shared one enable, raised 5.5 ns after the divider release. The replica amplifier that sets the UP current has a tail of about 1 uA and drives about 4 pF on the UP gate, so after en rises its gate slews for microseconds and the UP current stays far below the DN current. The settling run never showed it, because its pumps were enabled from the operating point.

In `pll_top` the pumps now follow the bias enable and only the detector waits for the release. The wake sequence must keep that order, or the pump must settle within the enable time, before the relock bench is built.
