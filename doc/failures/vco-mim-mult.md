# vco: MIM arrays sized by mult

A characterisation run of `sky130_fd_pr__cap_mim_m3_1` with `w=10 l=10 mult=4` gave 206 fF at 1 GHz, the same as `mult=1`. A `sky130_fd_pr__nfet_g5v0d10v5` with `mult=4` likewise carried the current of one device.

In the combined models that the signoff header includes, `mult` only scales the mismatch terms. It never multiplies the element.

Every array in the oscillator is therefore sized by `w` and `l`, by `nf` for transistors and by `vm` for varactors, or built from repeated instances, as in the bank.
