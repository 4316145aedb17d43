# vco: frequency read while the swing was still growing

At ss, code 63, vint 0.50 V and vp 0.70 V (oscillator before the ct_g feed), the `osc` window from 3 ns to 5 ns gave 3.578 GHz while the differential swing was still growing by 13 % between the two halves of the window. A 10 ns run of the same point settled at 3.560 GHz from about 6 ns on, with the swing steady at 1.69 V.

The oscillator starts from a small kick at its operating point, and at ss with the whole bank switched in its loop gain is lowest, so the swing takes about 6 ns to settle. The frequency follows the swing while it grows. The crossings alone gave no sign of it, and a code that rang down would have passed the same way.

The window now opens at 6 ns, and every frequency is taken only where the swing is above 1.0 V and changes by less than 2 % between the halves of the window.
