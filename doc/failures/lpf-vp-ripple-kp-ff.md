# lpf: vp's ripple raises Kp at ff, and the crossover passed 5 MHz

With vp on its own filter node, as `pll_top` connects it, the loop's crossover at ff lay above 5 MHz while the model bench read 3.74 MHz to 4.10 MHz there. The model took Kp from oscillator runs with vp on an ideal source.

Cause. The gates of the core carry a common-mode second harmonic, which reaches vp through the vp varactors. vp had only the filter's 0.3 pF, the varactors and the pumps' outputs to ground, so it carried about 100 mV pp at 8 GHz at ff and 70 mV pp at tt. Mixed with the fundamental in the varactor, that ripple moves the tuning gain, and the move differs by corner. Scratch runs of the loaded oscillator at each corner's code and lock vint (vp on the pumps and the filter, moved by a DC current into R, vint on Ci through 1 kohm, read from 20 ns to 40 ns, circuits of commit fdb0bab, schematic) gave the Kp below, against the twin pairs' Kp on an ideal source from the CI run of commit 3dc8517.

| Corner | vp ripple, mV pp | Kp loaded, MHz/V | Kp on an ideal source, MHz/V |
|---|---|---|---|
| tt, code 13 | 69 | 119.1 | 111.3 |
| ss, code 12 | 26 | 91.2 | 98.8 |
| ff, code 18 | 100 | 146.1 | 105.9 |
| `ss_cold`, code 28 | 89 | 96.3 | 94.2 |

With these gains the crossover over the corners and lock points spread from 3.21 MHz to 5.35 MHz (a model estimate from the CI run's block figures, scaled by these gains), a ratio of 1.67, as wide as the window, so no filter resistor alone could centre it.

Attempts, each a scratch run of the same decks.

1. XCP at 0.6 pF. At ff the ripple fell to 79 mV and Kp to 138.5 MHz/V, at tt to 53 mV and 116.5 MHz/V. More capacitance on vp lowers the filter's pole, and with the pump unchanged +0.3 pF already cost about 4 degrees of margin in the model.
2. XCP at 1.0 pF and 2.0 pF (ff at code 16). The ripple fell to 62 mV and 40 mV, and Kp to 134.3 and 124.5 MHz/V, against 150.8 MHz/V with 0.3 pF. Kp falls about linearly with the ripple, toward the ideal-source gain at no ripple.
3. vph at 0.93 of vgl instead of 0.87. The loaded Kp rose above the ideal-source Kp by 46 % at ff and 27 % at tt, so the change grows as the vp group's coupled side sits higher.

Fix. XCP is 1.1 pF and the proportional pump is doubled to 1.22 mA, with every device and capacitor of it twice as wide, so the bias densities and the matched range stay as they were. R is 5.7 kohm, which keeps `Ip * R` within 5 % and the pole near 15 MHz. The wider switches load the detector's outputs 1.5 times as much, and with its drivers unchanged `pfd_offset` read -10.3 ps to -23.6 ps over the four corners, against -0.26 ps to 2.90 ps before. The detector's final drivers are now twice and their taper stages 1.5 times as wide, and `pfd_offset` reads -0.61 ps to 5.06 ps (`signoff sim`, schematic). The same drivers at 1.5 times read -7.74 ps to 1.42 ps. The model bench measures each gain with vp and vint loaded, and the bandwidth and margin rows take those gains at every lock point. `signoff sim` of the model bench on commit 9f8d99e (model, from schematic block runs) read the figures below, and the CI run of commit c30b56d read the same:

| Corner | vp ripple, mV pp | Kp loaded against ideal, % | Crossover over the lock points, MHz | Lowest margin, degrees |
|---|---|---|---|---|
| tt | 37.5 | +0.67 | 3.798 to 4.054 | 62.40 |
| ss | 14.2 | -1.97 | 3.296 to 3.419 | 63.83 |
| ff | 56.9 | +19.97 | 4.318 to 4.677 | 62.32 |
| `ss_cold` | 48.6 | +0.58 | 3.260 to 3.471 | 65.50 |

Not fixed. At ff the loop's Kp stays 20 % above the ideal-source gain that the fitted surface, the behavioural oscillator and the wake model take, which `tuning_gain_load` (at most 10 %) holds open in `signoff/pending`.
