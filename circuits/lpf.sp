* ------------------------------------------------------------------------------
* lpf.sp : dual-path loop filter with hold and preset
* ------------------------------------------------------------------------------

* R and Cp set the loop bandwidth and are rescaled from the measured oscillator
* gains. R scales with the length of XR1 (about 233 ohm/um at w=1.41), Cp with the
* area of XCP (2.0 fF/um2).

.subckt lpf vdd vss out_p out_i vref vmid hold preset vp vint

* ==============================================================================
* Proportional path
* ==============================================================================

* out_p and vp are one net, joined by a metal strap
Rstrap out_p vp   sky130_fd_pr__res_generic_m3 w=1 l=2
* Set from the local Kp at each lock point with vp on this filter. The
* oscillator's second harmonic reaches vp through the vp varactors, and its
* ripple raises Kp at ff, by a fifth with 57 mV pp. XCP holds the ripple to
* that, against 99 mV with 0.3 pF. The proportional pump runs at 1.22 mA, and
* about 1.7 pF in all (0.5 pF of it the vp varactor group) keeps the pole
* near 17 MHz at tt. A first error after wake moves vp by the same 0.7 mV a ps
* as 611 uA did on 0.9 pF.
* R is 5.33 kohm because the transistor loop at ff runs about an eighth faster
* than the model on these gains, so the model's crossover at ff must stay near
* 4.4 MHz, while ss_cold at the window's low end keeps 3 MHz.
XR1    vp    vref vss sky130_fd_pr__res_high_po w=1.41 l=22.9 $ 5.33 kohm, same type and width as the bias resistor
XCP    vp    vss  sky130_fd_pr__cap_mim_m3_1 w=23   l=23     $ 1.1 pF beside the varactor

* ==============================================================================
* Integral path
* ==============================================================================

* ------------------------------------------------------------------------------
* Hold level shifter
* ------------------------------------------------------------------------------

* hold arrives from tspc_div16 at vdd_clk level (1.47 V at 1.71 V), which would
* leave the hold PMOS only 0.28 V off at vint 1.20 V. It is shifted to vdd here.
* The input inverter's PMOS sees at most 0.26 V of gate drive while hold is
* high, so it is long to keep its leakage small.
XMLIP hold_n  hold    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weakly on while hold is high
XMLIN hold_n  hold    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMLIP
XMLN1 shift_b hold    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 times the latch PMOS
XMLN2 shift   hold_n  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 times the latch PMOS
XMLP1 shift_b shift   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch
XMLP2 shift   shift_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, latch

* hold_h drives XMTP and the follower switch, hold_b drives XMTN one inverter
* later, as before the shift
XMHHP hold_h  shift_b vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives XMTP
XMHHN hold_h  shift_b vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives XMTP
XMHP  hold_b  hold_h  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMHN  hold_b  hold_h  vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* ------------------------------------------------------------------------------
* Hold switch
* ------------------------------------------------------------------------------

* With hold_h at vdd and hold_b at vss, both devices are off by at least 0.5 V
* over the window (vint 0.50 V to 1.20 V at vdd 1.71 V). At half this width
* out_i swung about 0.17 V away from vint during each pulse, which at the
* bottom of the window leaves the range where the pumps are matched, and the
* static error at ss reached -29 ps at vint 0.5 V.
XMTN  out_i hold_b  vint vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ out_i must stay near vint while the pumps are on
XMTP  out_i hold_h  vint vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice XMTN, cancels channel charge

* ------------------------------------------------------------------------------
* Standby follower
* ------------------------------------------------------------------------------

* out_i is held at a copy of vint while held, so the switch sees no drain to
* source voltage in standby and closing it at wake shares no charge. The
* follower runs all the time, so follow is already at vint when hold rises,
* and it only reaches out_i through XMSN and XMSP.
XMFA  fol_m   vint    fol_t vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, works down to 0.4 V input
XMFB  follow  follow  fol_t vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMFA
XMFT  fol_t   vref    vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA from vref, no bias port
XMFP  fol_m   fol_m   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMFQ  follow  fol_m   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XCF   follow  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, dominant pole below the mirror pole
XMSN  out_i   hold_h  follow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries only leakage
XMSP  out_i   hold_b  follow vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only leakage

* preset to vmid
XMPR  vint  preset  vmid vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 V to 1 mV of vmid in 37 ns at tt, 0.28 us at ss, -40 C, high caps

* Ci = 16.2 pF as nine 1.8 pF units, sized for the standby droop. The well
* diodes of the integral varactor leak about 0.4 nA into vint at 125 C, and
* six units let vint fall by 1.99 mV in 50 us at ff and 125 C, nine by 1.36 mV.
* The zero falls with Ci: with tt's chord gains (Kp 106 MHz/V, Ki 109 MHz/V)
* it sits near 0.48 MHz, against 0.71 MHz with six units. The kit's mult does
* not multiply a MIM capacitor, so the units are repeated.
XCI1  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI2  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI3  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI4  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI5  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI6  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI7  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI8  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI9  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* ==============================================================================
* Wire load from cp
* ==============================================================================

CWP   out_p vss 20f
CWI   out_i vss 20f

.ends lpf
