# cml_div2: kit mult parameter ignored

The first divider netlist built each latch tail as one unit device with `mult=36`. The divider did not toggle and the supply drew 0.21 mA instead of about 3.6 mA in the development run `divider scratch` at tt. In the sky130A combined models, `mult` on `sky130_fd_pr__nfet_01v8` and on `sky130_fd_pr__cap_mim_m3_1` only enters the mismatch term, and the device itself is not multiplied. A three-device check (one unit, one unit with `mult=4`, one device with `w=8 nf=4`) gave 93 uA, 93 uA and 370 uA. Every multiple device in the project's blocks is now sized by `w` and `nf`, and capacitors by area.
