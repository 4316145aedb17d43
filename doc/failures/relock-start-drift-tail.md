# relock: the run from standby ended before the frequency had settled at ss

The relock bench at ss and 125 C stopped before its wake runs: the oscillator's run from standby ended 150 ns after its enable with the frequency still falling by 1.095 MHz/us over its last 30 ns, past the 1 MHz/us at which the start drift reader takes it as settled (CI run of commit 72122ce, schematic).

Cause. At ss and 125 C the oscillator's wake bypass opens about 110 ns after the enable, and the frequency then settles with a time constant of about 12 ns. The 30 ns tail began 10 ns after the bypass opened, so it held the end of that settling, about 50 kHz. The tail was also too short for its test, because the 2 ns bins scatter by about 23 kHz about a line, which gives a 30 ns tail's slope a spread of about 0.69 MHz/us.

Fix. The run lasts 200 ns and its tail 50 ns, which brings the slope's spread to about 0.32 MHz/us and starts the tail 40 ns after the bypass opens at ss. The same run now gives relock its start-up time, so its separate 60 ns start-up run is gone. The relock bench at ss and 125 C on commit 52b0b5f read a drift of +0.094 MHz at release and -0.009 MHz at 1 us, a start-up of 34.93 ns and a relock error of 4.825 ps (`signoff sim`, schematic).
