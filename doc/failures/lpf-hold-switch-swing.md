# lpf: hold switch let out_i swing away from vint

The static-error runs of `spe` with no mismatch gave -14.1 ps at ss with the lock at vint 0.50 V, against +5.8 ps at 0.85 V and +6.2 ps at 1.20 V. The same pumps in `cp_match` at ss matched within 0.6 % at 0.5 V with their outputs held, so the pumps' own currents were not the cause.

The integral pump reaches the 12 pF capacitor through the hold switch (XMTN and XMTP). In the settling run at tt, out_i moved about 0.17 V above and below vint during each pulse while vint itself moved by under 1 mV. With vint at the bottom of the window, the DN half of each pulse is expected to take out_i below 0.5 V, where `cp_match` shows the pumps leaving their matched range (-2.3 % at 0.4 V at ss).

Both devices of the hold switch were doubled in width (XMTN 8 um, XMTP 16 um). A short static-error run at ss and vint 0.50 V went from -29.1 ps to +2.2 ps with this change alone, using the tuning surface fitted before the oscillator's redesign. With the redesigned oscillator, `spe` with no mismatch then gave +2.1 ps, +4.8 ps and +8.2 ps at ss for vint 0.50 V, 0.85 V and 1.20 V.

The wider switch doubles the held leakage and the channel charge at the hold transitions. The table below gives `lpf_hold` at ss with the wider switch. The step at wake was not measured with the narrower switch, so its change is not known, and the relock bench must take it.

| Figure | vint 0.50 V | vint 1.20 V |
|---|---|---|
| Leakage | 163 pA | 168 pA |
| Droop in 50 us | -0.27 mV | -0.28 mV |
| Step at hold | -0.10 mV | +0.33 mV |
| Step at wake | +2.33 mV | -2.50 mV |

