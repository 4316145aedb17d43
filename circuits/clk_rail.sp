* ------------------------------------------------------------------------------
* clk_rail.sp : filtered supply for the clock CMOS stages
* ------------------------------------------------------------------------------

.subckt clk_rail vdd vss vdd_clk

* ------------------------------------------------------------------------------
* Gate reference divider
* ------------------------------------------------------------------------------
* 600 kohm from vdd, taps at 0.90 vdd (ng2) and 0.85 vdd (ng1). The dividers
* and 20 pF MIM on each tap put the corners near 150 kHz and 100 kHz, over
* 40 dB under the rail at 20 MHz. Same poly and width throughout, so the taps
* hold their ratio.
XRA vdd ng2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.02
XRB ng2 ng1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.54
XRC ng1 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=161.7
XCG2 ng2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCG1 ng1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ------------------------------------------------------------------------------
* Stacked native followers
* ------------------------------------------------------------------------------
* A single native follower at 0.3 V of headroom rejects only about 18 dB,
* because of its drain-induced barrier lowering at l=0.5. The upper follower
* holds nmid still for the lower one, so the two rejections multiply. Both run
* near weak inversion at 9 mA, and l=0.5 is the low-threshold bin of the
* native model. DC drop from vdd is 0.25 V to 0.35 V over 3 mA to 9 mA.
XMN2 vdd ng2 nmid vss sky130_fd_pr__nfet_03v3_nvt w=3000 l=0.5 nf=150 ad=870 as=870 pd=3300 ps=3300
XMN1 nmid ng1 vdd_clk vss sky130_fd_pr__nfet_03v3_nvt w=3000 l=0.5 nf=150 ad=870 as=870 pd=3300 ps=3300

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 9 mA at 2 GHz is 4.5 pC a cycle, so 250 pF on vdd_clk keeps the cycle droop
* near 18 mV. Thin-oxide MOS capacitance (about 26000 um2), short fingers for a
* low series resistance at 2 GHz. A further 60 pF on nmid helps the rejection.
XCD1 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w=13000 l=2 nf=1300 ad=3770 as=3770 pd=28600 ps=28600
XCD2 vss nmid vss vss sky130_fd_pr__nfet_01v8 w=3000 l=2 nf=300 ad=870 as=870 pd=6600 ps=6600

* wire load, rail runs to the detector, converters and divider
C_vdd_clk vdd_clk vss 0.5p

.ends clk_rail
