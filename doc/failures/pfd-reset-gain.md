# pfd: gain above one near zero skew

With the reset taken straight from the OAI gate on the flip-flop nodes and no delay stage, `pfd_reset` at tt gave a UP minus DN width change of 58 ps for a 40 ps change of input skew around zero (gain 1.45).

The reset arrived while the later flip-flop was still switching, so that flip-flop's output pulse was cut short by an amount that itself depended on the skew. The detector gain near lock was then about 40 % high.

Two inverters were placed after the OAI gate. The same bench then gave 10.6 ps to 10.9 ps of net pump charge offset per 10 ps of skew from -20 ps to +20 ps, which is linear with no dead zone.
