* ------------------------------------------------------------------------------
* tspc_div16.sp : TSPC divide-by-16 with ref-timed preset release
* ------------------------------------------------------------------------------

.subckt tspc_div16 vdd_clk vss clk ref arm hold fb run hold_lpf

* wire load, clock spine across the counter and the delay line
cw_clk    clk        vss 15f

* Every NMOS is low-threshold, so that the counter still toggles at 2 GHz
* from a 1.45 V vdd_clk at ss and -40 C. In the counter the input stacks,
* the precharge and the q pull-ups are low-threshold PMOS as well, at 1.5
* times the regular width, because 0.35 um is the shortest such device.
* That PMOS is faster than the regular one only when cold and slower at ss
* and 125 C, so the release flops keep regular PMOS, apart from the stack
* that raises armed.

* ==============================================================================
* Release retiming
* ==============================================================================

* ref samples arm. While arm is low the flop is held at armed_b = 1.
xmr_1     n1_r       arm        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmr_2     a_r        ref        n1_r      vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmr_3     a_r        arm        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmr_4     b_r        ref        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr_5     b_r        a_r        n2_r      vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_6     n2_r       ref        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_8     armed_b    b_r        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmr_9     armed_b    ref        n3_r      vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fast fall of armed_b
xmr_10    n3_r       b_r        n4_r      vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmr_7     n4_r       arm        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmr_11    armed_b    arm        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Matched delay. armed_b is sampled on the falling clk edge delayed by the
* ref-to-armed_b delay, the sampling setup and the clk-to-fb delay together,
* so those delays cancel and the half period centres the first fb edge on
* the ref edge one period later, within half a clk period at any clk phase.
* Each stage after the first is a copy of the path that it stands for, with
* the same devices, stack, input edge and load, so that the line tracks those
* paths over process, temperature and supply. The line starts on a falling
* edge and the paths it copies on rising ones, so one inverter of its own
* leads it and sets the polarity. Its delay is not cancelled and puts the
* window about 30 ps early.

* polarity, on clk with the widths of the earlier first stage, so that the
* converter's load is unchanged. At 6 um the first count slipped at ss.
xmd1_p    clk_d1     clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd1_n    clk_d1     clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* ref to armed_b, the three NMOS in series, from a sharp edge as ref is;
* the 0.65 um PMOS stands for the drain of arm's pull-up on armed_b
xmd2_n1   clk_d2     clk_d1     d2_n1     vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2_n2   d2_n1      vdd_clk    d2_n2     vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2_n3   d2_n2      vdd_clk    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd2_p    clk_d2     clk_d1     vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd2_p2   clk_d2     vdd_clk    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* setup of the sampling flop, a_s rising through its PMOS stack from
* armed_b's edge; its gates put armed_b's load on clk_d2
xmd3_p1   d3_p       clk_d2     vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd3_p2   clk_d3     vss        d3_p      vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd3_n    clk_d3     clk_d2     vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* clk to x8, stage 8's NMOS stack and pull-up
xmd4_n1   clk_d4     clk_d3     d4_n1     vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd4_n2   d4_n1      vdd_clk    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmd4_p    clk_d4     clk_d3     vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* x8 also drives stage 1, so clk_d4 carries that stage's input pair
xmd4_lp   d4_lp      clk_d4     vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmd4_ln   d4_ln      clk_d4     vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* x8 to fb, the output gate
xmd5_p    clk_s      clk_d4     vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd5_n1   clk_s      clk_d4     d5_n1     vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd5_n2   d5_n1      vdd_clk    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fb's load on clk_s: the release pull-up, off once released, and a wire
* matched to fb's run to the detector. The sampling flop's clock gates stand
* for the detector's fb inverter, which has about the same widths.
xmd5_p2   clk_s      vdd_clk    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clks   clk_s      vss        20f

* clk_s samples armed_b. While arm is low the flop is held at armed = 0.
xmab_n    arm_b      arm        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmab_p    arm_b      arm        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xms_1     n1_s       armed_b    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short setup
xms_2     a_s        clk_s      n1_s      vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_3     a_s        armed_b    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xms_4     b_s        clk_s      vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_5     b_s        a_s        n2_s      vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms_6     n2_s       clk_s      vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms_7     p4_s       arm_b      vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
xms_8     armed      b_s        p4_s      vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fast rise of armed, release margin at ss and -40 C
xms_9     armed      clk_s      n3_s      vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms_10    n3_s       b_s        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms_11    armed      arm_b      vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* release fans out to eight gates, so it is buffered
xmrb_n    release_b  armed      vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmrb_p    release_b  armed      vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmrel_n   release    release_b  vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmrel_p   release    release_b  vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* ==============================================================================
* Johnson counter, eight stages
* ==============================================================================

* Each TSPC stage inverts, and a NAND with release restores q for the next
* stage. While release is low every q is held at 1 and the flops keep loading
* that state. Only q1 changes when release rises, so its NAND takes armed
* straight from the sampling flop. The rising clk edge 0.75 ns after the
* sampling clk fall is the first count, and fb rises 14 counts after it.
* The line, the sampling flop, q1 and the setup of stage 2 must all fit in
* those 0.75 ns, the divider's tightest path on a low rail.

* stage 1
xmj1_1    n1_j1      x8         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj1_2    a_j1       clk        n1_j1     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj1_3    a_j1       x8         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj1_4    b_j1       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj1_5    b_j1       a_j1       n2_j1     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj1_6    n2_j1      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj1_8    x1         b_j1       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj1_9    x1         clk        n3_j1     vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ x1 carries q1's 3 um NMOS
xmj1_10   n3_j1      b_j1       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmq1_n1   q1         x1         nn_q1     vss      sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall of q1 on release
xmq1_n2   nn_q1      armed      vss       vss      sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq1_p1   q1         x1         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq1_p2   q1         armed      vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 2
xmj2_1    n1_j2      q1         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short setup for the release
xmj2_2    a_j2       clk        n1_j2     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmj2_3    a_j2       q1         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj2_4    b_j2       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj2_5    b_j2       a_j2       n2_j2     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj2_6    n2_j2      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj2_8    x2         b_j2       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj2_9    x2         clk        n3_j2     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj2_10   n3_j2      b_j2       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq2_n1   q2         x2         nn_q2     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq2_n2   nn_q2      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq2_p1   q2         x2         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq2_p2   q2         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 3
xmj3_1    n1_j3      q2         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj3_2    a_j3       clk        n1_j3     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj3_3    a_j3       q2         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj3_4    b_j3       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj3_5    b_j3       a_j3       n2_j3     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj3_6    n2_j3      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj3_8    x3         b_j3       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj3_9    x3         clk        n3_j3     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj3_10   n3_j3      b_j3       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq3_n1   q3         x3         nn_q3     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq3_n2   nn_q3      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq3_p1   q3         x3         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq3_p2   q3         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 4
xmj4_1    n1_j4      q3         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj4_2    a_j4       clk        n1_j4     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj4_3    a_j4       q3         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj4_4    b_j4       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj4_5    b_j4       a_j4       n2_j4     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj4_6    n2_j4      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj4_8    x4         b_j4       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj4_9    x4         clk        n3_j4     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj4_10   n3_j4      b_j4       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq4_n1   q4         x4         nn_q4     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq4_n2   nn_q4      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq4_p1   q4         x4         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq4_p2   q4         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 5
xmj5_1    n1_j5      q4         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj5_2    a_j5       clk        n1_j5     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj5_3    a_j5       q4         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj5_4    b_j5       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj5_5    b_j5       a_j5       n2_j5     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj5_6    n2_j5      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj5_8    x5         b_j5       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj5_9    x5         clk        n3_j5     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj5_10   n3_j5      b_j5       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq5_n1   q5         x5         nn_q5     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq5_n2   nn_q5      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq5_p1   q5         x5         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq5_p2   q5         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 6
xmj6_1    n1_j6      q5         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj6_2    a_j6       clk        n1_j6     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj6_3    a_j6       q5         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj6_4    b_j6       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj6_5    b_j6       a_j6       n2_j6     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj6_6    n2_j6      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj6_8    x6         b_j6       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj6_9    x6         clk        n3_j6     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj6_10   n3_j6      b_j6       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq6_n1   q6         x6         nn_q6     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq6_n2   nn_q6      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq6_p1   q6         x6         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq6_p2   q6         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 7
xmj7_1    n1_j7      q6         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj7_2    a_j7       clk        n1_j7     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj7_3    a_j7       q6         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj7_4    b_j7       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj7_5    b_j7       a_j7       n2_j7     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj7_6    n2_j7      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmj7_8    x7         b_j7       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj7_9    x7         clk        n3_j7     vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmj7_10   n3_j7      b_j7       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmq7_n1   q7         x7         nn_q7     vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq7_n2   nn_q7      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmq7_p1   q7         x7         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xmq7_p2   q7         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* stage 8, doubled to drive the output gate
xmj8_1    n1_j8      q7         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj8_2    a_j8       clk        n1_j8     vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xmj8_3    a_j8       q7         vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmj8_4    b_j8       clk        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmj8_5    b_j8       a_j8       n2_j8     vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmj8_6    n2_j8      clk        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmj8_8    x8         b_j8       vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmj8_9    x8         clk        n3_j8     vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmj8_10   n3_j8      b_j8       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* ==============================================================================
* Output
* ==============================================================================

* fb is q8, sized for the detector input, a few gates and 20 fF of wire
xmfb_n1   fb         x8         nn_fb     vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb_n2   nn_fb      release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb_p1   fb         x8         vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb_p2   fb         release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Detector enable and hold
* ==============================================================================

* ref_b clocks the enable flop on the falling ref edge
xmib_n    ref_b      ref        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmib_p    ref_b      ref        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* ref_b samples release. While arm is low the flop is held at running_b = 1.
xmf_1     n1_f       release    vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_2     a_f        ref_b      n1_f      vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_3     a_f        release    vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_4     b_f        ref_b      vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_5     b_f        a_f        n2_f      vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_6     n2_f       ref_b      vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_8     running_b  b_f        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_9     running_b  ref_b      n3_f      vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_10    n3_f       b_f        n4_f      vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_7     n4_f       arm        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_11    running_b  arm        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run = not running_b and not hold, which enables the detector. hold_lpf is
* its complement and isolates vint while the logic holds or the divider waits.
xmnr_n1   run        running_b  vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnr_n2   run        hold       vss       vss      sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnr_p1   nr_p       running_b  vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmnr_p2   run        hold       nr_p      vdd_clk  sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmhl_n    hold_lpf   run        vss       vss      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhl_p    hold_lpf   run        vdd_clk   vdd_clk  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tspc_div16
