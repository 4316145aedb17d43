* ------------------------------------------------------------------------------
* bias.sp : bandgap, current mirrors and reference buffers
* ------------------------------------------------------------------------------

.subckt bias vdd vss en ib_cp ib_cml ib_buf ib_vco vref vmid vgate

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* minimum-size inverter, drives only switch gates
XMEN1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down switches, wide enough to hold the gates against leakage
XMOFF1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF2 vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF3 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF4 start en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF5 gref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF6 gmid en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Current-mode bandgap core
* ------------------------------------------------------------------------------
* Each branch carries VBE/R2 plus VT*ln(8)/R1, so the current is the bandgap
* voltage (about 1.25 V) over R2. R2 is res_high_po w=1.41, the type and width
* of the loop filter resistor, so Ip*R holds over the resistor corners.

* core mirror, l=1 for matching and output resistance
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascodes, short channel to keep their drop small
XMC1 na vbc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 nb vbc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* unit emitter on na, eight on nq (ratio 1:8)
XQ1  vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 sets the PTAT slope. R2/R1 of about 8.1, with the amplifier offset below,
* cancels the VBE slope (vref within 10 mV from -40 C to 125 C at tt)
XR1  nb nq vss sky130_fd_pr__res_high_po w=1.41 l=12.1
* R2 sets 50 uA with the bandgap voltage (24.9 kohm)
XR2a na vss vss sky130_fd_pr__res_high_po w=1.41 l=107.4
XR2b nb vss vss sky130_fd_pr__res_high_po w=1.41 l=107.4

* ------------------------------------------------------------------------------
* Core amplifier
* ------------------------------------------------------------------------------
* NMOS input, so that vbp can rise to within a saturation voltage of vdd when
* hot. nb on the diode side makes vbp rise with nb, which closes the loop through
* the higher-impedance PTAT branch. The loads run at the main mirror's current
* density to keep the systematic offset small.
XMAT ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 nd nb ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* XMA2 is drawn 12 % wider on purpose. The few millivolts of offset make equal
* inputs drive the current up, so the core cannot rest with both PNPs off,
* where na and nb sit on R2 alone and are equal at any current.
XMA2 vbp na ntail vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMA3 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMA4 vbp nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* dominant pole on vbp
XCC1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* A weak pull-up holds start high and start pulls vbp and vbc down until R1
* carries current. R1 is dead in the low state (core near 25 uA, PNPs nearly
* off, nb equal to nq), and carries VT*ln(8)/R1 at the normal point. A release
* taken from na alone sits too close to the low state's own na at -40 C.
XMS1  start en_b vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2  start nso  nsx  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* no pull-down on start before vbn is up, so a dead core is always kicked
XMS5  nsx   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3  vbp   start vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbc needs vbn, which needs the cascodes on, so start pulls vbc down as well
XMS4  vbc   start vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42

* R1 current comparator
* The nq input is drawn twice as wide and both inputs run in weak inversion, so
* the trip point is n*VT*ln(2), about half of VT*ln(8) and PTAT like it. nso
* rises and releases start only once nb - nq exceeds it.
XMS6  nsd   nb   nst  vss sky130_fd_pr__nfet_01v8_lvt w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS7  nso   nq   nst  vss sky130_fd_pr__nfet_01v8_lvt w=16   l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
* The tail follows vbn and rises several times over while start is up. Its
* loads are drawn strong enough to carry that, to avoid the pair collapsing
* into triode and holding start up.
XMS9  nst   vbn  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 nsd   nsd  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11 nso   nsd  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Cascode and NMOS bias
* ------------------------------------------------------------------------------
* NMOS reference, 50 uA from a core copy
XMP3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3 vbn vbc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vbc sits one mirror VSG plus 12.5 uA * 24 kohm (0.3 V) under vdd, so every
* main mirror device keeps about 0.3 V across it.
XMB1 nbc1 nbc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRB  nbc1 vbc vss sky130_fd_pr__res_high_po w=1.41 l=103
XMB2 vbc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Current outputs, 50 uA each
* ------------------------------------------------------------------------------
* ib_buf feeds six converters, each with its own 50 uA diode, so its
* mirror and cascode are six times wider (300 uA).
XMP4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4 ib_cp vbc p4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5 ib_cml vbc p5 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 p6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=17.4 as=20.3 pd=126.9 ps=147.2
XMC6 ib_buf vbc p6 vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=6 ad=17.4 as=20.3 pd=126.9 ps=147.2
XMP7 p7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC7 ib_vco vbc p7 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire load, routes to the pumps, divider, converters and oscillator
C_ib_cp  ib_cp  vss 50f
C_ib_cml ib_cml vss 50f
C_ib_buf ib_buf vss 50f
C_ib_vco ib_vco vss 50f

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
* 25 uA into R2-type poly, so vref and vmid are the bandgap voltage times a
* resistor ratio.
XMP8 p8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC8 ntop vbc p8 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.90 V at ntop, 0.85 V at ntap
XRT1 ntop ntap vss sky130_fd_pr__res_high_po w=1.41 l=7.47
XRT2 ntap vss vss sky130_fd_pr__res_high_po w=1.41 l=146.2

* ------------------------------------------------------------------------------
* vref buffer
* ------------------------------------------------------------------------------
* The filter resistor returns about 30 uA either way into vref. A native follower
* gives a low open-loop impedance up to and past 25 MHz, and the amplifier
* around it removes its VGS.
XMR1 nrt vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 nrd ntop nrt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 gref vref nrt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 nrd nrd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR5 gref nrd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole, keeps the loop well under the follower pole
XCR1 gref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* follower, 250 uA and wide enough to sit near weak inversion, so that 1/gm
* stays under 300 ohm at the slow corner
XMR6 vdd gref vref vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=168 ps=168
XMR7 vref vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=161 ps=161
* decoupling, 40 pF
XCR2 vref vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
* wire load to the loop filter
C_vref vref vss 100f

* ------------------------------------------------------------------------------
* vmid buffer
* ------------------------------------------------------------------------------
* Presets the 30 pF integral node. The follower sources freely and sinks its
* 100 uA bias, so a 0.35 V step settles in well under a microsecond.
XMM1 nmt vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM2 nmd ntap nmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM3 gmid vmid nmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM4 nmd nmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM5 gmid nmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCM1 gmid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMM6 vdd gmid vmid vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM7 vmid vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65 ps=65
* decoupling, 10 pF
XCM2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* wire load to the loop filter
C_vmid vmid vss 100f

* ------------------------------------------------------------------------------
* Varactor midpoint replica
* ------------------------------------------------------------------------------
* The varactor's C-V midpoint moves 0.11 V with the process corner and not
* with temperature. This LVT PMOS diode sits near its zero-temperature-
* coefficient density, but its current follows the R2 corner, which cancels
* most of the threshold shift (vgate 1.28 V to 1.35 V over corners). The level
* sits 0.15 V above the tt midpoint, where the full-swing gain depends least
* on it. The mirror is not cascoded, because nrep reaches 1.45 V at 1.71 V.
XMP9 nrep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMV1 vss vss nrep nrep sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12.5 uA through about 6.3 kohm, 80 mV
XRV  nrep nvg vss sky130_fd_pr__res_high_po w=1.41 l=27
XMV2 nvg vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* vgate filter
* ------------------------------------------------------------------------------
* 500 kohm and 10 pF, corner near 32 kHz
XRG  nvg vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=158
XCG  vgate vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* wire load to the oscillator
C_vgate vgate vss 100f

.ends bias
