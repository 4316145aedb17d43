# vco: tuning gain a doublet inside the loop's band

The coupled sides of the varactors sat on 240 kohm from vgate, so a step of vp or vint reached a varactor only in part at once and in full once its coupled node had settled. A twin transient at tt (code 12, vint 0.85 V, vp stepped from 0.90 V to 0.92 V, less a run without the step) read 63 MHz/V within 3 ns of the step and 111 MHz/V at 490 ns. The loop crosses over near 4 MHz, where that left 0.56 to 0.70 of the settled gain and 5 to 11 degrees of added lag.

Cause. Each coupled node (about 1.3 pF with its MIM and varactor) settled through 240 kohm, and all of them returned to vgate, which sits behind the bias cell's 500 kohm and 10 pF. An AC run at the operating point on commit 3e8fdc0 put 0.62 of a vp step across its varactor at 4 MHz against 0.99 at 10 kHz, and 0.61 and 0.77 for the two integral groups. A fit of a single doublet to those responses gives time constants of 210 ns to 250 ns. A part of each step also moved vgate itself, which returned over several microseconds.

Fix. The coupled nodes now return through 3.7 kohm (the kit's shortest xhigh_po of 0.35 um width) to vgl, a copy of vgate from a unity-gain amplifier with about 170 uA in its tail, and the second integral group to vlow from a buffer of its own. Shorter resistors alone (9.3 kohm on vgate) left 4.5 % of the gain missing at 4 MHz at ff, from vgate's own movement. The resistors and the bank's shorter bias cost 1.4 % of the swing at ss, code 0, at the top of the window, 4.3 % at ff and 1.7 % at ss, code 63.

The AC runs at the operating point of the code nearest 4.0 GHz on commit 46fb8d9 (schematic, vint 0.85 V, vp 0.90 V) give the figures below. The gain at 4 MHz is in parts of the gain at 10 kHz, the fast share is the share at 200 MHz, and the time constant comes from a single doublet fitted from 0.1 MHz to 100 MHz.

| Corner, code | vp at 4 MHz | Integral A at 4 MHz | Integral B at 4 MHz | Fast share, vp, A, B | Time constant, vp, A, B, ns |
|---|---|---|---|---|---|
| tt, 12 | 0.992, -2.9 degrees | 0.993, -2.7 degrees | 0.993, -1.7 degrees | 0.67, 0.66, 0.83 | 6.3, 5.6, 8.0 |
| ss, 13 | 0.991, -2.4 degrees | 0.992, -2.3 degrees | 0.991, -1.7 degrees | 0.76, 0.74, 0.85 | 6.7, 6.0, 10.1 |
| ff, 18 | 0.994, -3.0 degrees | 0.995, -2.7 degrees | 0.994, -1.7 degrees | 0.61, 0.61, 0.80 | 5.4, 4.8, 7.6 |
| ss_cold, 27 | 0.996, -2.1 degrees | 0.997, -2.0 degrees | 0.996, -1.2 degrees | 0.69, 0.68, 0.85 | 4.3, 4.0, 7.9 |

The same twin transient at tt on commit 46fb8d9 read 77 MHz/V from 1 ns to 3 ns after a vp step of 20 mV, 89 MHz/V from 5 ns to 10 ns and 99.5 MHz/V from 35 ns to 50 ns, the same with the step at 8 ns and at 30 ns. A doublet fitted to it settles at 99.2 MHz/V with a fast share of 0.72 and 8.0 ns, which leaves 0.991 of the gain and 3.1 degrees of lag at 4 MHz. A vint step of 20 mV read 104 MHz/V at first and 130 MHz/V settled, a fast share of 0.76 and 9.3 ns (0.989 and 3.1 degrees at 4 MHz). In the running oscillator the time constants are longer than at the operating point, because the varactors' mean capacitance under the swing is larger.

Not fixed here. The lower swing lowers the settled gains: the osc bench at the four corners on the new bias read Kp 87.4, 100.4, 68.5 and 80.2 MHz/V and Ki 103.2, 99.5, 99.9 and 86.3 MHz/V at tt, ss, ff and ss_cold, against 106.3, 104.2, 86.5 and 94.6 MHz/V and 108.6, 100.4, 110.0 and 92.5 MHz/V in the CI run of commit e7aadd9. The loop has not been re-centred on these gains.
