# relock: the run from standby still moving at ff with high passives

The start drift reader refused the oscillator's run from standby at ff, 1.89 V, 125 C with high passives (code 5, vint 0.83 V), because the frequency still moved by +1.006 MHz/us over the last 50 ns of the 200 ns run. The relock bench would stop there (the reader alone on commit 97b7164, schematic, 425 CPU-s).

Cause. The slope is a real settling and not the reader's noise. The wake bypass's gate (byb) rises about 122 ns after the enable at this crossing, later than at ss, because its delay sits on a high resistor and a high capacitor. Its edge steps ct_g by about 1.1 mV through the 80 um switch, and through the tank's common mode it kicks vgl by 0.12 mV, vph by 0.26 mV and vlow by 0.25 mV. vgate itself does not move. Those buffered levels return within about 40 ns, and the frequency falls by 0.17 MHz at the opening and recovers by 0.15 MHz with a time constant of 21 ns. The tail from 150 ns began only 28 ns after the opening, so it read that recovery. Its bins scatter by 13 kHz about the fitted recovery, which gives the tail's slope a spread of about 0.2 MHz/us, far under the reading. The same deck run for 400 ns read +0.11 MHz/us over 250 ns to 300 ns and -0.15 MHz/us over 350 ns to 400 ns.

Fix. The circuit is kept. The recovery amounts to under 1 ps of oscillator phase, and the relock model takes it from the run itself. A run from standby whose frequency or slow node still moves over its tail is now run once more from standby for 400 ns and judged on that run's own 50 ns tail, with the same limits. Where that run still moves too, the reader fails with both readings. The reader alone on commit 7162988 at this crossing took both runs (1183 CPU-s). The 400 ns run read -0.150 MHz/us over its tail with every slow node within 0.40 mV/us (ct_g), offsets of +0.026 MHz at 119 ns, -0.156 MHz at 127 ns and -0.007 MHz at 201 ns, and a start-up of 29.09 ns (schematic). The relock bench itself was not run at this crossing on that commit.
