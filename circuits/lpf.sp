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
* Set with the proportional pump at 611 uA so that the crossover at every lock
* point of the window, vint 0.50 V to 1.20 V, sits inside 3 MHz to 5 MHz from
* tt (Kp 107 MHz/V) down to ff (Kp near 88 MHz/V). The vp varactor
* group brings about 0.5 pF of its own, which with the pump junctions puts the
* pole above 4 fc, so the bypass is a small MIM.
XR1    vp    vref vss sky130_fd_pr__res_high_po w=1.41 l=55.0 $ 12.8 kohm, same type and width as the bias resistor
XCP    vp    vss  sky130_fd_pr__cap_mim_m3_1 w=2    l=2      $ small bypass, the varactor sets the pole

* ==============================================================================
* Integral path
* ==============================================================================

* hold complement
XMHP  hold_b hold   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMHN  hold_b hold   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* Hold switch. While held, out_i is clamped to vmid, so both terminals of the
* switch stay inside the tuning window and both devices are off by at least 0.5 V
* of gate drive, which keeps vint leakage under 200 pA at 125 C. At half
* this width out_i swung about 0.17 V away from vint during each pulse, which
* at the bottom of the window leaves the range where the pumps are matched, and
* the static error at ss reached -29 ps at vint 0.5 V.
XMTN  out_i hold_b  vint vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ out_i must stay near vint while the pumps are on
XMTP  out_i hold    vint vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice XMTN, cancels channel charge
XMCL  out_i hold    vmid vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp needs no speed

* preset to vmid
XMPR  vint  preset  vmid vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ settles 30 pF to 1 mV in about 0.15 us at tt

* Ci = 10.8 pF as six 1.8 pF units, which with the vint varactor puts the zero near fc / 6 with the
* measured Ki. The kit's mult does not multiply a MIM capacitor, so the units
* are repeated.
XCI1  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI2  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI3  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI4  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI5  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCI6  vint vss sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* ==============================================================================
* Wire load from cp
* ==============================================================================

CWP   out_p vss 20f
CWI   out_i vss 20f

.ends lpf
