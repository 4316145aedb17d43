# vco: transient stopped by the varactor model

The first transient of `benches/vco_tran.sp` at tt stopped at 6.6 ns with `out of range for cosh` in the varactor's charge expression, followed by `Timestep too small`. A tighter `reltol` or a smaller `gmin` moved the failure but did not remove it.

With a 5 ps maximum step and the default truncation control, one Newton iteration put several kilovolts across the varactor's internal node, and `log(cosh())` in the kit model overflowed. The oscillator itself was running normally at that point.

The transient benches now set `.option method=trap trtol=1`, which keeps the 5 ps maximum step and makes ngspice take shorter steps where the waveform bends. The frequency and both gains at tt, code 31 agree with a 2 ps maximum-step run within 4 MHz and 1 %.
