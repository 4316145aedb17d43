# vco: varactor wells without their junction

Each varactor group's n-well (c1, on vp or vint) was drawn with the kit device alone. The kit's `cap_var_lvt` subcircuit carries only 0.15 fF from each terminal to the substrate, so the wells' junction to the substrate was missing from the tuning nodes and from the loop filter's pole.

The combined models that the signoff header includes have no `diode_ps2nw`. Their n-well to substrate junction is `sky130_fd_pr__model__parasitic__diode_pd2nw`, with the same junction parameters as `diode_ps2nw` in the ngspice library and area and perimeter in um.

Every varactor instance now has its own diode from vss to its well, with the area and perimeter of an estimated well (rows of 16 fingers). From the model's junction parameters at tt and 0.9 V of reverse bias, that adds about 40 fF to vp for each side of the 144-finger group and 43 fF to vint for each side of the 160-finger group.
