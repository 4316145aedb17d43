# lpf: preset too slow at ss

With a 5 um preset switch, `lpf_hold` at ss (1.71 V, 125 C) never brought vint from 0.5 V to within 1 mV of vmid during a 0.3 us preset pulse, so the settling measure found nothing. At tt the same switch settled in 149 ns.

The NMOS switch passes 0.85 V with only about 0.9 V of gate drive, and at the slow corner its on-resistance with 30 pF gives a time constant near 0.1 us.

The switch was widened to 10 um and the bench's preset pulse lengthened to 0.6 us. `lpf_hold` then settled in 69 ns at tt, 178 ns at ss and 22 ns at ff. The held leakage at ss rose from about 35 pA to 80 pA, still a droop of 0.14 mV in 50 us.
