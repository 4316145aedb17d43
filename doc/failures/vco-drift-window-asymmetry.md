# vco: band kept hot misses the window cold at ff

`make drift` (doc/drift.md) calibrates each process corner at one temperature end and runs it at the other. At ff the band search at 125 C and 1.71 V keeps code 9, which runs at 4.0016 GHz at vmid. At -40 C and 1.89 V the same code runs at 4.0151 GHz with vint at the bottom of the window (0.50 V), so the loop cannot pull the oscillator down to 4.0 GHz and lock is lost. The other five cases stay inside the window, the closest being tt calibrated hot and run cold, with 7.4 MHz to spare.

Cause. The drift itself is about three codes (42 MHz) at ff between the temperature ends, but the window is far from centred on vmid. At ff, code 9 tunes only 12 MHz down from vmid to vint 0.50 V and 47 MHz up to 1.20 V, because vmid sits in the flat part of the integral varactor's curve. The cold-to-hot case at ff has 18 MHz left for the same reason it fails the other way round.

Not yet fixed. Centring the calibration point does not suffice. The same runs, read with the kept code chosen at a calibration vint other than vmid, leave ff outside the window by 4.9 MHz at 0.95 V, and give at best 4.9 MHz to spare at 1.00 V, where tt calibrated cold keeps only 6.6 MHz. At ff each direction of drift needs about 53 MHz of room on its own side (42 MHz of drift, half a code and the count's resolution), about 106 MHz in all, against the 58 MHz that one code's line spans. The integral gain must therefore roughly double, or the drift between the temperature ends be halved, as the first review's drift case (R6) had estimated. The case stays in `signoff/pending`.
