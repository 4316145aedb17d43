# tspc_div16: release one count late at the slow corner

With the release first sampled on the delayed falling clk edge, the block run at ss (1.71 V, 125 C) put every first error between +0.30 ns and +0.74 ns, one whole clk period later than at tt. The sampling flop's output rose about 0.32 ns after the rising clk edge that preceded its sampling edge, and q1 fell through the buffered release about 60 ps after that, which left stage 2 of the counter about 120 ps before the next rising edge. That is inside the setup of a TSPC stage at ss, so the first count slipped to the edge after.

q1's NAND now takes armed straight from the sampling flop, and the flop's output pull-up, the NAND and the input pair of stage 2 are wider. The delay line was then trimmed by 30 ps, which also centres the error window. q1 now falls 0.31 ns to 0.33 ns after the rising edge at ss, about 0.17 ns ahead of the next one.

Near the sampling boundary the flop resolves slowly. In the tt block run one phase point put q1 0.40 ns after the rising edge, only 0.10 ns ahead of the next one, so a slow resolution there can still slip the first count by one period. No run has shown that slip yet.
