# lpf: standby droop at the 2 mV budget

The `relock` bench of the CI run of commit e7aadd9 read a vint droop in 50 us of standby at 125 C of at most 1.77, 1.59, 1.985 and 1.987 mV at tt, ss, ff and `ss_cold`, against the plan's 2 mV. The block bench `lpf_hold` read 0.28 mV to 0.39 mV at the same temperature, so it did not show the problem.

Cause. The held leakage of vint comes mostly from the n-well to substrate junctions of the integral varactor (`xwip` and `xwin` in `vco`), which grew by 28 % when the integral varactor was split into two groups. With the integral capacitor at 10.8 pF that leakage alone nearly used the budget. `lpf_hold` had no well diode on vint, and it drove hold at vdd, while in the loop hold arrives from `tspc_div16` at `vdd_clk` level and is shifted inside `lpf`. It also turned the pumps off in standby, where the loop keeps them on.

Fix. The integral capacitor is now nine 1.8 pF units (16.2 pF) in place of six. The well belongs to the oscillator and was left as it is. `lpf_hold` now carries the two well diodes with the kit model, area and perimeter of `vco`, drives hold at 0.866 vdd through 1 kohm with 50 ps edges and a 15 fF wire, keeps the pumps enabled, and prints the droop at vint 0.50, 0.85 and 1.20 V. The larger capacitor lowers the loop's zero to about two thirds of its former frequency, so the crossover must be centred again.

The table below gives the worst of the three droops from `lpf_hold` at 125 C (`--at temp=125`, schematic) with the deck of commit 532456a. The six-unit column ran with the filter of commit 3e8fdc0, and the nine-unit column with that of commit 532456a.

| Corner at 125 C | Six units, mV | Nine units, mV |
|---|---|---|
| tt, 1.80 V | 1.853 | 1.240 |
| ss, 1.71 V, high passives (`ss`, `ss_cold_rc_high`) | 1.651 | 1.106 |
| ff, 1.89 V, low passives | 2.094 | 1.402 |
| ff, 1.71 V, low passives (`ff_hot_low`) | 2.096 | 1.403 |
| ss, 1.71 V, low passives (`ss_cold`, `ss_rc_low`) | 2.088 | 1.399 |
| ff, 1.89 V, high passives (`ff_rc_high`) | 1.655 | 1.107 |

The block bench reads about 3 % above the loop, because vint carries more capacitance in `pll_top`. The `relock` bench at ff and 125 C on commit 532456a (schematic) read a droop of 1.303, 1.334 and 1.359 mV at vint 0.50 V, the lock point (0.876 V) and 1.20 V, against 1.985 mV in CI. The same run gave a relock error of 1.431 ps (0.17 ps in CI) and first-error bounds of -298.0 ps and +263.7 ps. At `ff_hot_low` (ff, 1.71 V, 125 C, low passives) the `relock` bench on commit 680819a, with the same circuits, read a droop of at most 1.353 mV and a relock error of 2.398 ps. The other corners and crossings of `relock` were not run with the new capacitor.
