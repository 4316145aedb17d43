# model: loop rows taken on the settled tuning gain

The model, the behavioural oscillator and the fit surface took each tuning input's gain as the settled one, so the bandwidth and margin rows assumed that a step of vp or vint reaches the varactor at once. At tt the bandwidth bench read 4.488 MHz and 66.1 degrees at the worst lock point on that basis (CI run of commit e7aadd9, model).

Cause. Each varactor's coupled side is biased from vgate (or vlow) through a 240 kohm poly resistor and coupled to the tank through a MIM capacitor. A step of the input is divided between the varactor and the coupling capacitor at once, and reaches the varactor in full only as the bias node settles. Twin pairs on the loaded transistor oscillator at tt (code 11, vint 0.801 V, vp 0.90 V) read a fast gain of 64.6 MHz/V against a settled 133.5 MHz/V for vp, time constant 177 ns, and 59.7 MHz/V against 126.8 MHz/V for vint, 137 ns (bandwidth bench, commit a4a1150, schematic). The loop therefore sees about half of the settled gain near its crossover, with extra lag.

Fix. The tuning response of each input (fast share and time constant) is measured at every corner by `benches/pllbench/response.py` and carried by the model's open loop, closed-loop and noise transfers, its cycle-by-cycle run and the behavioural oscillator of the loop decks. A parameter set without it is refused.

Not fixed. With the doublet the bandwidth bench reads 2.420, 2.575 and 2.528 MHz and 53.4, 45.9 and 53.5 degrees at vint 0.50, 0.85 and 1.20 V at tt, and 1.843, 2.039 and 2.107 MHz and 48.2, 42.0 and 42.5 degrees at ff (bandwidth bench, commit a4a1150, model), so the bandwidth and margin rows fail at both corners. The loop must be re-centred on the response, or the doublet moved far above the crossover in the oscillator.

The share is taken from the twin pair, whose fast and settled gains are both local (20 mV either side of the point), and it scales the model's own settled gains, which are the full-swing chords (Kp 106.6 MHz/V at tt) and the lock points' slopes. The local settled Kp at the point is 133.5 MHz/V, 25 % above the chord, because vp sits at the steepest part of the varactor's curve. The long steps of `make tuning_steps` (Tuning response of the oscillator, section 2) show a response in two stages, with a slower rise after the first few hundred ns, which a single doublet per input does not hold.
