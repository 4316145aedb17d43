# vco: frequency drift after every start

A run of the loaded oscillator from its standby state (bias on, vco_en low) at tt, code 12, vint 0.85 V and vp 0.90 V, with vco_en rising through 200 ohm, read 4005.6 MHz 60 ns after the enable, 3998.5 MHz at 200 ns and 3991.3 MHz at 1 us, still falling by 4.2 MHz/us (commit 3e8fdc0, schematic, 5 ps step). The relock row counts the phase error from 1 us to 2 us after the wake, which cannot absorb that.

Cause. Every bias node behind a large resistor was moved by the start and settled over hundreds of ns to microseconds. The table below gives each node's cycle mean in that run, before the enable and at three times after it.

| Node | Before | 100 ns | 300 ns | 1 us | Path |
|---|---|---|---|---|---|
| ct_g | 1.8000 | 1.7281 | 1.7489 | 1.7735 | core gate capacitance as the tail steps, 240 kohm |
| ct_ref | 1.8000 | 1.7684 | 1.7708 | 1.7779 | the follower's gate capacitance as ct_d drops by 0.41 V, 240 kohm and 9.5 pF |
| vgate | 1.3188 | 1.3084 | 1.3032 | 1.3096 | charge of the varactors and off bank nodes, the bias cell's 500 kohm and 10 pF |
| vpp (vp group's coupled node) | 1.3188 | 1.2770 | 1.3005 | 1.3120 | the varactor's mean charge under the swing, 240 kohm |
| vlow | 0.8596 | 0.8332 | 0.8411 | 0.8584 | the tail gate's switch on ib_vco and group B's charge, 400 kohm and 1.2 Mohm |

Fix. The coupled varactor nodes and the bank return to vgl, a buffered copy of vgate, and settle through 3.7 kohm and 14 kohm within tens of ns ("vco: tuning gain a doublet inside the loop's band"). vlow comes from its own buffer on a divider of vgl, so the enable no longer loads it. For about 130 ns after vco_en rises, a PMOS ties ct_ref and ct_g to vdd, the level at which both settle. The secondary's tap sits a little over vdd in a running oscillator, by the drop of a DC current of some tens of nA on its resistor, so that resistor fell from 240 kohm to 37 kohm with 13 pF in place of 1.9 pF, which keeps the filter's corner.

The same run on commit 46fb8d9 read 3994.87 MHz at 100 ns, 3995.01 MHz at 190 ns, 3994.94 MHz at 500 ns and 3994.90 MHz at 795 ns. vlow moved by at most 2.9 mV (at 17 ns, before the swing had grown) and was back within 0.5 mV by 60 ns, against a dip of 27 mV at 123 ns before. ct_g rose by 1.6 mV from 190 ns to 795 ns, and every other node listed above held within 0.5 mV of its value at 150 ns.

At ss_cold and -40 C the bypass opens about 80 ns after the enable, with ct_ref still 0.9 mV under vdd and ct_g rising by 12 mV/us, and the start drift reader refuses that run. At 125 C, the relock's temperature, it read at most 0.11 MHz at tt and 0.06 MHz at ss_cold from 100 ns on.
