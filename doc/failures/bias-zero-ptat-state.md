# bias: second operating point with both PNPs off

With both PNPs off, na and nb sit on equal R2 resistors and are equal at any current, and the NMOS inputs of the core amplifier are below threshold. An operating point started from low node voltages settled at 13 uA with start half released (0.4 V). Two changes remove it. The output-side input device (XMA2) is drawn 12 % wider, so equal inputs drive the current up, and the start-up pull-down is gated by na through an lvt device, so start stays high until na reaches the amplifier's input threshold. The offset raised the bandgap voltage by about 5 %, so R1 and R2 were resized. A temperature sweep with the core node-set to 0.3 V showed the fault at tt and 85 C, and no low state at any of tt, ss and ff after the change. The ramped start-up in `bias_start` settles in under 1 us at all three corners.

The gate on na was later replaced by a sense of the current in R1, which also covers this state, as described in "bias: low state after a slow supply ramp".
