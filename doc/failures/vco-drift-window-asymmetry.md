# vco: band kept hot misses the window cold at ff

`make drift` (doc/drift.md) calibrates each process corner at one temperature end and runs it at the other. At ff the band search at 125 C and 1.71 V keeps code 9, which runs at 4.0016 GHz at vmid. At -40 C and 1.89 V the same code runs at 4.0151 GHz with vint at the bottom of the window (0.50 V), so the loop cannot pull the oscillator down to 4.0 GHz and lock is lost. The other five cases stay inside the window, the closest being tt calibrated hot and run cold, with 7.4 MHz to spare.

Cause. The drift itself is about three codes (42 MHz) at ff between the temperature ends, but the window is far from centred on vmid. At ff, code 9 tunes only 12 MHz down from vmid to vint 0.50 V and 47 MHz up to 1.20 V, because vmid sits in the flat part of the integral varactor's curve. The cold-to-hot case at ff has 18 MHz left for the same reason it fails the other way round.

Not yet fixed. The window can be centred by moving the calibration point (vmid) to where the tuning line is half-way between its ends, about 0.97 V at ff, or by biasing the integral varactor so that vmid falls on the steep part of its curve. Either moves the lock points of the `spe` bench and the hold droop, so it waits for a redesign of the varactor bias. The case stays in `signoff/pending`.
