# vco: band kept hot misses the window cold at ff

`make drift` (Drift after calibration) calibrates each process corner at one temperature end and runs it at the other. In its run on commit a1d12d6, the band search at ff, 125 C and 1.71 V kept code 9, which ran at 4.0016 GHz at vmid. At -40 C and 1.89 V the same code ran at 4.0151 GHz with vint at the bottom of the window (0.50 V), so the loop could not pull the oscillator down to 4.0 GHz and lock was lost. The other five cases stayed inside the window, the closest being tt calibrated hot and run cold, with 7.4 MHz to spare.

Cause. The drift itself was about three codes (42 MHz) at ff between the temperature ends, but the window was far from centred on vmid. At ff, code 9 tuned only 12 MHz down from vmid to vint 0.50 V and 47 MHz up to 1.20 V, because the whole integral varactor was biased at vgate and vmid fell in the flat, accumulated part of its C-V curve. After the shielded drain supply and the coil change the lower half of the window was flatter still. In loaded oscillator runs at code 17, ff and -40 C, it tuned 4.9 MHz down from vmid and 49.5 MHz up.

Centring the calibration point does not suffice. The runs of a1d12d6, read with the kept code chosen at a calibration vint other than vmid, left ff outside the window by 4.9 MHz at 0.95 V, and gave at best 4.9 MHz to spare at 1.00 V. The integral gain had to roughly double near the bottom of the window, or the drift be halved.

Fix. The integral varactor is now two groups on one well. Group A (128 fingers a side) is biased at vgate as before. Group B (80 fingers a side) is biased at vlow, three quarters of the tail diode's gate and about 0.45 V below vgate, so it is steep where group A is flat. A temperature-shaped vgate was not chosen, because vgate also biases the vp group and the bank, and the drift does not have one sign: at ss the band sits about 21 MHz higher at 125 C and 1.71 V than at -40 C and 1.89 V, while at ff it sits lower. Band tracking in the logic was not chosen either, because the logic cannot see vint in lock without a new comparator, and each code step in lock is a frequency step of about 10 MHz for the loop to absorb.

The table below compares the two designs at code 17 on the loaded oscillator. Each figure is the tuning from vmid to the window end, in MHz.

| Corner | Whole group at vgate, down | Whole group at vgate, up | Two groups, down | Two groups, up |
|---|---|---|---|---|
| ff, -40 C, 1.89 V | 4.9 | 49.5 | 27.9 | 49.8 |
| ss, 125 C, 1.71 V | 30.4 | 33.4 | 37.4 | 27.9 |
| ss, -40 C, 1.89 V | 23.6 | 36.0 | 33.7 | 32.6 |

Two equal groups of 80 fingers made the curve nearly straight at ff, but left only 22.7 MHz above vmid at ss and -40 C, where the band must rise by about 20 MHz when it is calibrated hot. The larger group therefore stays at vgate, because at ss it carries the top of the window. The added fingers lower the band by 0.4 % to 0.6 % at code 17.

`make drift` on commit 72fd4d8 (Drift after calibration, section 2) finds all six cases inside the window. The least margin is 15.5 MHz, at ss calibrated at 125 C and run at -40 C, and ff calibrated hot now keeps 21.1 MHz.
