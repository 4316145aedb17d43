# tspc_div16: first edge late after release in the loop

In the ten-cycle run of `loop` at tt the first rising fb edge came 0.84 ns after the reference edge one period past the release, against the 0.3 ns budget for the first comparison error on wake. The block bench `divider_tran.sp` had measured +0.045 ns at tt with an ideal drain-like drive.

The preset count was set against the delay of the block bench, and the loop adds the real oscillator start, the converter on the feedback clock at its real load and the arm timing of the bench. The offset has not been split into those parts yet.

No fix is in place. The release offset is printed by `loop` as `release_error_ps` at every corner, and the relock bench, which owns the 0.3 ns budget, is listed as pending.
