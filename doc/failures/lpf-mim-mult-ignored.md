# lpf: MIM capacitor ignores mult

The integral capacitor was first written as one `sky130_fd_pr__cap_mim_m3_1` with `mult=16`. An AC probe of a 10 um by 10 um capacitor gave 0.206 pF at tt with `mult=1` and the same 0.206 pF with `mult=4` (also at ss and ff).

The kit's model uses `mult` only inside its mismatch term, so the capacitance is not multiplied. The same holds for the MOS subcircuits of the kit.

The 30 pF capacitor is now sixteen repeated 30.5 um by 30.5 um instances, and every transistor is sized by `w` and `nf`.
