# bias: vref impedance peak at the slow corner

With a w=20 native follower and 20 pF of decoupling, `bias_ac` at ss showed 516 ohm at about 5 MHz. The follower's own 1/gm at 208 uA was near 500 ohm, and the loop gain had already fallen there, so a larger compensation capacitor only moved the rise to lower frequency. The follower was widened to w=80 to run near weak inversion, and the decoupling raised to 40 pF. The peak is now 308 ohm at ss and 200 ohm at tt.
