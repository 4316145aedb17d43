# vco: enable node kicked over the 1.8 V rating at ff

In the osc bench at ff, the start-up run gave a stress margin of -0.043 V on the oscillator's enable inverter. The rising enable edge, driven through 200 ohm with a 50 ps edge, coupled through the inverter's gate overlap into en_b. en_b rose about 0.1 V over the 1.89 V rail, past the 1.95 V rating. The same kick left 0.034 V of margin at tt.

en_b now carries a 5 um by 5 um MIM (`xcenb`), which divides the kick down. The start-up run at ff then gave +0.047 V of margin, still set by the same inverter. The CI run's osc bench gave 0.138, 0.229 and 0.047 V at tt, ss and ff.
