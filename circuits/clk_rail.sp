* ------------------------------------------------------------------------------
* clk_rail.sp : filtered supply for the clock CMOS stages
* ------------------------------------------------------------------------------

.subckt clk_rail vdd vss vdd_clk

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
* ref is 0.520 vdd. Both servos compare against it, so vdd_clk and nmid are
* fixed fractions of vdd and do not follow the native threshold. Same poly and
* width on both arms, so the ratio holds over the resistor corners.
XRR1 vdd ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=91.3
XRR2 ref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=99.0
* 1.6 pF, corner near 700 kHz against the two 300 kohm arms
XCR  vss ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=21 ps=42

* ------------------------------------------------------------------------------
* Servo bias
* ------------------------------------------------------------------------------
* 3 uA to 5 uA from a poly resistor into a diode, so the bias starts with vdd
* and has no state without current
XRB nbias vdd vss sky130_fd_pr__res_xhigh_po w=0.69 l=80
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output servo
* ------------------------------------------------------------------------------
* sense_out is 0.6 vdd_clk, so vdd_clk settles at 0.866 vdd (1.48 V at 1.71 V).
* The divider is res_high_po because with res_xhigh_po, whose resistance rises
* with its voltage, the operating point search ended with the tap at 605 V.
XRO1 vdd_clk sense_out vss sky130_fd_pr__res_high_po w=0.35 l=122
XRO2 sense_out vss vss sky130_fd_pr__res_high_po w=0.35 l=183

* 1.25 times the bias, 2.5 uA a side
XMOT tail_out nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* low-threshold pair, because the inputs sit at only 0.52 vdd at ss and -40 C.
* w=8 l=2 for matching. 20 mismatch samples at ss and -40 C spread vdd_clk
* over 19 mV.
XMOA ref_out ref tail_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOB sns_out sense_out tail_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS mirrors wide for weak inversion, so the output reaches 0.1 V under vdd
* when cold and slow, and l=4 keeps the systematic offset near 3 mV
XMOC ref_out ref_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMOD sns_out sns_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMOE ng_low ref_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=82.32 ps=123.5
XMOF sink_out sns_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMOG sink_out sink_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror l=8 for output resistance. Two fingers of the diode's width,
* so the narrow-width threshold shift cancels.
XMOH ng_low sink_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ------------------------------------------------------------------------------
* Middle servo
* ------------------------------------------------------------------------------
* sense_mid is 0.555 nmid, so nmid settles near 0.93 vdd and each follower
* keeps about 0.12 V at 1.71 V. When slow and cold ng_high runs into the top
* of its mirror and nmid rests lower, which still leaves the lower follower
* 65 mV at 10 mA.
XRM1 nmid sense_mid vss sky130_fd_pr__res_high_po w=0.35 l=135.7
XRM2 sense_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=169.3

* copy of the output servo
XMMT tail_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMMA ref_mid ref tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMB sns_mid sense_mid tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMC ref_mid ref_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMMD sns_mid sns_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMME ng_high ref_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=82.32 ps=123.5
XMMF sink_mid sns_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMMG sink_mid sink_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMH ng_high sink_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ------------------------------------------------------------------------------
* Stacked native followers
* ------------------------------------------------------------------------------
* The upper follower holds nmid still for the lower one, so their rejections
* multiply. l=0.5 is the low-threshold bin of the native model; l=0.6 and
* longer need 0.25 V more gate, more than vdd leaves when cold. The lower is
* wide to keep ng_low under its mirror's ceiling at 10 mA when slow and cold.
* The upper one is narrower, since its gate-drain capacitance couples vdd
* into ng_high.
XMN2 vdd ng_high nmid vss sky130_fd_pr__nfet_03v3_nvt w=4000 l=0.5 nf=200 ad=1160 as=1160 pd=4400 ps=4400
XMN1 nmid ng_low vdd_clk vss sky130_fd_pr__nfet_03v3_nvt w=6000 l=0.5 nf=300 ad=1740 as=1740 pd=6600 ps=6600

* Gate capacitors, 82 pF each. They set each servo's dominant pole (near
* 100 kHz) and hold the gates against the followers' gate-drain coupling.
* With 20 pF alone ng_high sat only 18 dB to 21 dB under vdd at 20 MHz, and
* the rail's rejection fell to 19 dB fast and hot.
XCG2  ng_high vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCG2M vss ng_high vss vss sky130_fd_pr__nfet_01v8 w=800 l=10 nf=40 ad=232 as=232 pd=880 ps=880
XCG1  ng_low vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCG1M vss ng_low vss vss sky130_fd_pr__nfet_01v8 w=800 l=10 nf=40 ad=232 as=232 pd=880 ps=880

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 9 mA at 2 GHz is 4.5 pC a cycle, so about 205 pF on vdd_clk keeps the cycle
* droop near 22 mV. Thin-oxide MOS capacitance (26000 um2), short fingers for
* a low series resistance at 2 GHz. A further 48 pF on nmid.
XCD1 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w=13000 l=2 nf=1300 ad=3770 as=3770 pd=28600 ps=28600
XCD2 vss nmid vss vss sky130_fd_pr__nfet_01v8 w=3000 l=2 nf=300 ad=870 as=870 pd=6600 ps=6600

* wire load, rail runs to the detector, converters and divider
C_vdd_clk vdd_clk vss 0.5p

.ends clk_rail
