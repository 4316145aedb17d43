# cml_div2: latch regeneration too weak

With 8 um track pairs and 6 um cross pairs at 0.9 mA a side, both latch outputs collapsed to the balanced point within 0.2 ns of reset release, and a static hold test (clock nodes forced by DC sources) showed the held state decaying. The cross pair ran near 0.55 V of overdrive, so its gm times the 290 ohm load was about 0.8, under the loop gain of one that a latch needs. The track pairs were widened to 20 um and the cross pairs to 24 um, after which the held state kept 0.51 V of swing and the divider divided at every corner in `benches/divider_tran.sp`.

The same runs showed that a perfectly symmetric divider sits at its balanced point forever in simulation, so every bench pulses `rst` before it releases the divider.
