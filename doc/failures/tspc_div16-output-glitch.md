# tspc_div16: output dip at each clock edge

A TSPC stage whose output stays high dips at each rising clk edge, because its last stage discharges for a moment before the precharged middle node falls. With the first sizing the dip reached 0.78 V on a 1.55 V rail at tt in the `tspc scratch` run, close to the threshold of the NAND that makes fb, and a dip through that NAND would put a false rising edge on the detector input. The middle-stage NMOS was widened to 2 um and the clocked last-stage NMOS narrowed to 0.7 um, which limits the dip to 0.5 V (down to 1.04 V). The last stage, which drives the fb gate, is doubled as a whole, so its dip ratio is unchanged.
