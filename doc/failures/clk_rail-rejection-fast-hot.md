# clk_rail: rejection collapses when fast and hot

`make crossings` ran `benches/clk_rail_ac.sp` at ff, 1.71 V and 125 C with the low resistor and capacitor corner. The rail rejected a 20 MHz ripple on vdd by only 10.3 dB at 6 mA (8.4 dB at 3 mA), and `vdd_clk` sat at 1.596 V. At ss with the same supply, temperature and passives the rejection was 20.7 dB.

The two native followers had their gates on fixed fractions of vdd (0.90 and 0.85), so each source sat one native gate-source voltage under its gate. That voltage runs from +0.13 V at ss and -40 C to -0.20 V at ff and 125 C at 6 mA. Fast and hot the output rose to within 0.11 V of vdd, the upper follower went into triode and no longer held the lower one's drain. Slow and cold the same drop grew to 0.38 V (see the note on the divider stopping at slow and cold).

## Fix

Each gate is now driven by a slow servo. A current-mirror amplifier compares 0.6 `vdd_clk` with a filtered reference at 0.520 vdd and drives the lower gate, so `vdd_clk` is 0.866 vdd, within 1 %, at every load and corner. A second copy holds the middle node near 0.93 vdd through the upper gate, which leaves each follower about 0.12 V at 1.71 V. Slow and cold the upper gate runs into the top of its mirror and the middle node rests lower, with 65 mV left on the lower follower at 10 mA. The servos settle near 100 kHz on 82 pF gate capacitors (20 pF MIM and 62 pF thin-oxide MOS each). With the 20 pF MIM alone the upper follower's gate-drain capacitance put 18 dB to 21 dB of the vdd ripple on its gate, and the rejection fell to 19 dB fast and hot. The followers are 4000 um (upper) and 6000 um (lower) at l=0.5. The cell draws 32 uA to 51 uA besides its load, against 2.5 uA to 3.7 uA before.

The remaining limit is the drain-induced barrier lowering of the l=0.5 native device with 0.12 V across it at 125 C. With ideal gate drive, sweeps of both widths from 3000 um to 10000 um and of the middle node's share gave at most 26 dB at 12 mA fast and hot. l=0.6 and longer moves to the native model's high-threshold bin and needs 0.25 V more gate than vdd leaves when cold.

The bench's loads had their gates on the bias diode, which follows vdd about 26 dB down, so the load current moved with vdd. No CMOS stage on `vdd_clk` does that, and it flattered the rejection by up to 0.9 dB. The load gates now sit behind 100 kohm and 20 pF.

## Results

The table below gives `vdd_clk` and the rejection at 20 MHz from the corrected `clk_rail_ac`, for the former cell and the servoed cell. It was run with `signoff sim benches/crossings.toml clk_rail_ac` at the five crossings and through a scratch configuration at ss and ff. The heavy load draws 9.3 mA to 15.0 mA depending on the corner.

| Corner | Before, V (3 mA, 6 mA, heavy) | After, V (3 mA, 6 mA, heavy) | Before, dB (3 mA, 6 mA, heavy) | After, dB (3 mA, 6 mA, heavy) |
|---|---|---|---|---|
| tt | 1.540, 1.507, 1.469 | 1.558, 1.558, 1.557 | 26.0, 25.7, 25.0 | 28.1, 27.7, 27.2 |
| ss | 1.551, 1.510, 1.462 | 1.481, 1.480, 1.480 | 20.7, 21.0, 20.6 | 27.7, 26.2, 24.3 |
| ff | 1.566, 1.538, 1.506 | 1.636, 1.635, 1.634 | 27.0, 27.0, 26.8 | 28.6, 28.6, 28.6 |
| ss_cold | 1.352, 1.326, 1.296 | 1.477, 1.474, 1.470 | 30.5, 29.9, 29.2 | 29.8, 28.9, 26.7 |
| ff_hot_low | 1.633, 1.596, 1.549 | 1.483, 1.482, 1.482 | 8.3, 10.1, 11.5 | 24.9, 24.0, 22.7 |
| ss_rc_low | 1.538, 1.495, 1.443 | 1.481, 1.480, 1.480 | 20.2, 20.2, 19.6 | 27.0, 25.6, 23.1 |
| ff_rc_high | 1.575, 1.548, 1.518 | 1.636, 1.636, 1.635 | 28.1, 28.0, 28.0 | 28.9, 28.7, 28.9 |

The output impedance is 4.1 ohm to 5.8 ohm at 100 MHz (4.7 ohm to 6.0 ohm before) and 0.34 ohm at 2 GHz, where the unchanged decoupling sets it. Note that `vdd_clk` now tracks vdd (1.47 V at 1.71 V, 1.64 V at 1.89 V), so in `divider_tran` the converters draw 8 % to 10 % more at tt and ff than before. Twenty mismatch samples at ss and -40 C with 10 mA put `vdd_clk` between 1.459 V and 1.478 V.

A scratch deck ramped vdd from zero in 1 us with the bench's three loads. `vdd_clk` passed 1.4 V after 8 us to 16 us and settled on the operating point of `clk_rail_ac`, with at most 2.4 mV of overshoot. Copies started from zero and from every internal node at vdd on a steady supply ended on the same voltage at all seven corners. Load steps between 3 mA and 9 mA dip the rail by 42 mV to 69 mV, about the former cell's DC drop over the same loads, and the servo brings it back to within 3 mV in 7 us without overshoot.
