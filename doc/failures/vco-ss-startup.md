# vco: no start-up at ss with the bank fully on

The first cuts used a step-up transformer (primary 2 nH to 3.5 nH, secondary 3 nH to 4 nH), an 80 um to 100 um core pair and 10 um to 14 um bank switches. At ss, code 63, `benches/vco_tran.sp` showed no oscillation and `benches/vco_loop.sp` gave a loop gain of 1.0 (1.85 at tt).

The 5 V pair gives little transconductance for its capacitance, and at 1.71 V and 125 C the bank switches' on-resistance rises by about 40 %, so the secondary's loss at the highest code nearly doubles between tt and ss. A wider pair or wider switches took capacitance that the small secondary coil could not spare.

The tank is now a step-down transformer (primary 5.5 nH, secondary 1.0 nH, coupling 0.73). The secondary carries a large capacitance, so a 260 um pair and 30 um switches for each 26 fF bank unit fit while the bank keeps its tuning range. The switches alternate their orientation so that both bank nodes see the same junction. `benches/vco_loop.sp` now gives 2.26 at ss, code 63, and 4.0 at tt.
