# cp: loop gain spread over the crossings

The loop gain is held by Kp times the proportional pump current. `make crossings` gave Kp from 81.0 MHz/V (ss, -40 C) to 116.1 MHz/V (ff with high capacitors, -40 C), while the pump current stays within 492 uA to 513 uA. The product spreads by 1.48 against the 1.3 that the loop's bandwidth window allows.

The pump current tracks the bias current and not the varactor gain, so the spread of Kp passes straight into the loop gain. At the three sign-off corners the bandwidth still lies between 3.56 MHz and 4.36 MHz.

Not yet fixed. A pump trim set by the logic from a measured Kp, or a pump current that tracks the varactor's C-V midpoint, would hold the product. The crossing stands in `signoff/pending`.
