* ------------------------------------------------------------------------------
* vco.sp : class-F core, switched bank and varactors
* ------------------------------------------------------------------------------

* The primary's centre tap (ct_d) carries the core current from a native
* follower whose gate is an RC-filtered copy of vdd, so 20 MHz ripple on the
* rail reaches the drains about 20 dB down. The secondary's tap (ct_g) is fed
* through an RC from vdd, so the core gates sit at vdd for DC, which leaves
* the tail about 0.6 V, but do not follow ripple on the rail. vgate and vref
* are too low to bias the 5 V pair above its tail.

.subckt vco vdd vss en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco
+ d_p d_n g_p g_n ct_g ct_d

* ------------------------------------------------------------------------------
* Core pair
* ------------------------------------------------------------------------------
* 5 V devices, the drain peaks near 3.3 V. The width sets the start-up loop
* gain at ss and code 63, where the bank switches load the secondary most.
xcore1   d_p    g_n    tail   vss   sky130_fd_pr__nfet_g5v0d10v5  w=300  l=0.5  nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
xcore2   d_n    g_p    tail   vss   sky130_fd_pr__nfet_g5v0d10v5  w=300  l=0.5  nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* ------------------------------------------------------------------------------
* Tail source and enable
* ------------------------------------------------------------------------------
* diode takes ib_vco, tail mirrors it 96 times (4.8 mA, about 4.4 mA running)
xdiode   ib_vco ib_vco vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=2.5  l=0.5  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
xtail    tail   tgate  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=240  l=0.5  nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5

* enable inverter, minimum logic
xinvp    en_b   en     vdd    vdd   sky130_fd_pr__pfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn    en_b   en     vss    vss   sky130_fd_pr__nfet_01v8       w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
* The enable edge kicks en_b about 0.1 V over the rail through the inverter's
* gate overlap, past the 1.8 V rating at ff, so en_b carries a small MIM.
xcenb    en_b   vss                 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tail gate switch, opened and grounded when en is low
xpassn   ib_vco en     tmid   vss   sky130_fd_pr__nfet_01v8       w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp   ib_vco en_b   tmid   vdd   sky130_fd_pr__pfet_01v8       w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xtoff    tgate  en_b   vss    vss   sky130_fd_pr__nfet_01v8       w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58

* Tail gate filter, about 13 kohm with 100 fF plus the tail gate. The 50 uA
* bias charges this node on wake, so it is kept small to start in about 35 ns.
xrfilt   tmid   tgate  vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xcfilt   tgate  vss                 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ------------------------------------------------------------------------------
* Drain capacitor
* ------------------------------------------------------------------------------
* class-F trim, with the drain junctions it puts f2 at 3 f1
xcd      d_p    d_n                 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* ------------------------------------------------------------------------------
* Switched capacitor bank
* ------------------------------------------------------------------------------
* Unit: 3.6 um MIM on each side (26 fF) and a 5 V switch, since an off
* node swings about 0.6 V around vgate and the drain-gate pair sees it. The
* switch width (30 um) trades on-state Q against off capacitance. Each bit's
* switches share both nodes, so they are one device of the bit's total width
* with equal junctions on both sides, which keeps the device count low for
* the long transients.
* When a bit is low its nodes sit at vgl through 14 kohm and a PMOS, which
* opens when the bit is high and the pull-downs take the nodes to ground, so
* the bank never draws DC current from vgl. The off nodes' mean moves as the
* swing grows, and through 240 kohm it settled over about a microsecond and
* pulled ct_g with it after a start. At 14 kohm they settle in about 20 ns
* and the swing at code 0 falls by 0.5 %.

* band5, 32 units
xc5p0    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs5     b5p   band5  b5n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=960 l=0.5 nf=64 ad=208.8 as=208.8 pd=1467.84 ps=1467.84
xc5n0    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p1    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n1    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p2    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n2    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p3    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n3    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p4    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n4    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p5    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n5    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p6    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n6    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p7    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n7    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p8    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n8    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p9    g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n9    b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p10   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n10   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p11   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n11   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p12   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n12   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p13   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n13   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p14   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n14   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p15   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n15   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p16   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n16   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p17   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n17   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p18   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n18   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p19   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n19   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p20   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n20   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p21   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n21   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p22   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n22   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p23   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n23   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p24   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n24   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p25   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n25   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p26   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n26   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p27   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n27   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p28   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n28   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p29   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n29   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p30   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n30   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5p31   g_p    b5p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc5n31   b5n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd5p     b5p    band5  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n     b5n    band5  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5p     b5p    r5     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr5n     b5n    r5     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg5      r5     band5  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band4, 16 units
xc4p0    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs4     b4p   band4  b4n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=480 l=0.5 nf=32 ad=104.4 as=104.4 pd=733.92 ps=733.92
xc4n0    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p1    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n1    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p2    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n2    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p3    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n3    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p4    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n4    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p5    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n5    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p6    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n6    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p7    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n7    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p8    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n8    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p9    g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n9    b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p10   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n10   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p11   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n11   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p12   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n12   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p13   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n13   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p14   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n14   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4p15   g_p    b4p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc4n15   b4n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd4p     b4p    band4  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n     b4n    band4  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4p     b4p    r4     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr4n     b4n    r4     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg4      r4     band4  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band3, 8 units
xc3p0    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs3     b3p   band3  b3n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=240 l=0.5 nf=16 ad=52.2 as=52.2 pd=366.96 ps=366.96
xc3n0    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p1    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n1    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p2    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n2    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p3    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n3    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p4    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n4    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p5    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n5    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p6    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n6    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3p7    g_p    b3p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc3n7    b3n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd3p     b3p    band3  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n     b3n    band3  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p     b3p    r3     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr3n     b3n    r3     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg3      r3     band3  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band2, 4 units
xc2p0    g_p    b2p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs2     b2p   band2  b2n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=120 l=0.5 nf=8 ad=26.1 as=26.1 pd=183.48 ps=183.48
xc2n0    b2n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2p1    g_p    b2p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2n1    b2n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2p2    g_p    b2p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2n2    b2n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2p3    g_p    b2p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc2n3    b2n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd2p     b2p    band2  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n     b2n    band2  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p     b2p    r2     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr2n     b2n    r2     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg2      r2     band2  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band1, 2 units
xc1p0    g_p    b1p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs1     b1p   band1  b1n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=60 l=0.5 nf=4 ad=13.05 as=13.05 pd=91.74 ps=91.74
xc1n0    b1n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc1p1    g_p    b1p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc1n1    b1n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd1p     b1p    band1  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n     b1n    band1  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p     b1p    r1     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr1n     b1n    r1     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg1      r1     band1  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band0, 1 unit
xc0p0    g_p    b0p                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xs0     b0p   band0  b0n   vss   sky130_fd_pr__nfet_g5v0d10v5  w=30 l=0.5 nf=2 ad=6.525 as=6.525 pd=45.87 ps=45.87
xc0n0    b0n    g_n                 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xd0p     b0p    band0  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n     b0n    band0  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0p     b0p    r0     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xr0n     b0n    r0     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=2
xg0      r0     band0  vgl    vgl   sky130_fd_pr__pfet_01v8       w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------
* Thin-oxide varactors, each coupled through a MIM and biased on the coupled
* side (c0) through 3.7 kohm from a buffered bias. The well (c1) takes vint or
* vp, so a higher control voltage lowers the capacitance and raises the
* frequency.
* A step of vp or vint first reaches a varactor only in part (about 0.6 of it,
* the divider of its MIM and its own capacitance) and in full once c0 has
* settled through its resistor. With 240 kohm that took about 160 ns, a
* doublet inside the loop's band (63 MHz/V within 3 ns of a vp step against
* 111 MHz/V settled at tt). At 3.7 kohm, about 1.3 pF on c0 settles in 5 ns,
* which leaves 1 % of the gain and 3 degrees at 4 MHz. The resistors cost
* 1.7 % of the swing at ss and code 63.
* Fingers are 0.25 um long and 1 um wide because the kit model's gate and
* well resistance give a Q under 3 at 4 GHz for long or wide fingers. vm is
* the kit's finger count.
* Each group's well is estimated as rows of 16 fingers at 0.85 um pitch and
* 1.6 um row pitch inside 0.4 um of well margin. The combined models carry the
* n-well to substrate junction as diode_pd2nw, with area and perimeter in um.

* The integral varactor is split into two groups whose coupled sides sit
* about 0.45 V apart, so that one group is on the steep part of its C-V curve
* where the other is flat. With the whole group at vgate the lower half of
* the window tuned only 5 MHz at ff and -40 C, too little for the band's
* drift after calibration. Group A is the larger because at ss, where the
* curve's midpoint is highest, it carries the top of the window.

* vint group A at vgate, 128 fingers a side, 640 fF coupling
xcip     g_p    vip                 sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89
xvip     vip    vint   vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=128
xrip     vip    vgl    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xcin     g_n    vin                 sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89
xvin     vin    vint   vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=128
xrin     vin    vgl    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5

* vint group B at vlow, 80 fingers a side, 400 fF coupling
xcilp    g_p    vilp                sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xvilp    vilp   vint   vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=80
xrilp    vilp   vlow   vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xciln    g_n    viln                sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xviln    viln   vint   vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=80
xriln    viln   vlow   vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5

* Both groups of a side share one well, 208 fingers.
xwip     vss    vint                sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
xwin     vss    vint                sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0

* ------------------------------------------------------------------------------
* Varactor bias buffers
* ------------------------------------------------------------------------------
* vgate sits behind the bias cell's 500 kohm and 10 pF, so the charge that
* the varactors and off bank nodes give up as the swing grows moved it by
* 15 mV after every start, and it took microseconds to return. The c0
* resistors and the bank therefore return to vgl, a copy of vgate from a
* unity-gain amplifier with about 170 uA in its tail, whose output holds
* against that charge within tens of ns. Long devices keep its systematic
* offset near 5 mV, and its output capacitor sets its bandwidth near 5 MHz,
* which keeps its noise out of the band where the loop no longer helps.

* vgl buffer
xbn1     bd1    vgate  bt1    vss   sky130_fd_pr__nfet_01v8       w=80    l=4    nf=8  ad=11.6 as=14.5 pd=82.32 ps=102.9
xbn2     vgl    vgl    bt1    vss   sky130_fd_pr__nfet_01v8       w=80    l=4    nf=8  ad=11.6 as=14.5 pd=82.32 ps=102.9
xbp1     bd1    bd1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=160   l=4    nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xbp2     vgl    bd1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=160   l=4    nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xbt1     bt1    vss    vss          sky130_fd_pr__res_xhigh_po w=0.69 l=0.7
xcgl     vgl    vss                 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vlow, for the second integral group, is 0.651 of vgl (0.86 V at tt), from a
* divider on vgl and a second buffer. It was three quarters of the tail
* diode's gate, which the tail gate's switch loads on every wake. Group B's
* c0 nodes push charge into it on a vint step, so it needs a low impedance
* at the loop's crossover as well.
xrl1     vgl    ptap   vss          sky130_fd_pr__res_xhigh_po w=0.35 l=9.1
xrl3     ptap   ltap   vss          sky130_fd_pr__res_xhigh_po w=0.35 l=15.3
xrl2     ltap   vss    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=45.6
xcltap   ltap   vss                 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xln1     ld1    ltap   lt1    vss   sky130_fd_pr__nfet_01v8_lvt   w=40    l=4    nf=4  ad=5.8 as=8.7 pd=41.16 ps=61.74
xln2     vlow   vlow   lt1    vss   sky130_fd_pr__nfet_01v8_lvt   w=40    l=4    nf=4  ad=5.8 as=8.7 pd=41.16 ps=61.74
xlp1     ld1    ld1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=20    l=4    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
xlp2     vlow   ld1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=20    l=4    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
xlt1     lt1    vss    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.6
xclow    vlow   vss                 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vph, for the vp group, is 0.87 of vgl (1.14 V at tt), from the same divider
* and a third buffer. Across the vp window the large-signal Kp rises from the
* foot of the varactor's curve to a plateau about 0.15 V above vref. At vgl,
* vref sat on the slope, where Kp moved by 1.7 times between ff with low and
* with high resistors, because vgate follows the resistor corner by 0.11 V.
* From vph, vref sits near the plateau's start at every corner.
xcptap   ptap   vss                 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpn1     pd1    ptap   pt1    vss   sky130_fd_pr__nfet_01v8_lvt   w=40    l=4    nf=4  ad=5.8 as=8.7 pd=41.16 ps=61.74
xpn2     vph    vph    pt1    vss   sky130_fd_pr__nfet_01v8_lvt   w=40    l=4    nf=4  ad=5.8 as=8.7 pd=41.16 ps=61.74
xpp1     pd1    pd1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=20    l=4    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
xpp2     vph    pd1    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt   w=20    l=4    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
* longer than the vlow buffer's tail, which sits 0.28 V lower
xpt1     pt1    vss    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=1.1
xcph     vph    vss                 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vp group, 144 fingers a side, 720 fF coupling, sized for Kp at ss
xcpp     g_p    vpp                 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xvpp     vpp    vp     vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=144
xrpp     vpp    vph    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xcpn     g_n    vpn                 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xvpn     vpn    vp     vss          sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=144
xrpn     vpn    vph    vss          sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xwpp     vss    vp                  sky130_fd_pr__model__parasitic__diode_pd2nw area=219 perim=59.2
xwpn     vss    vp                  sky130_fd_pr__model__parasitic__diode_pd2nw area=219 perim=59.2

* ------------------------------------------------------------------------------
* Secondary centre tap
* ------------------------------------------------------------------------------
* 9.0 kohm and 52 pF. A running oscillator drives tens of nA into the
* secondary (about 100 nA at ff and 125 C), so ct_g sits above vdd by this
* resistor's drop and rises to it once the wake bypass opens, at first by
* that current over the capacitance. With 18.5 kohm and 26 pF it still rose
* by 5.6 mV/us at ff, 1.71 V, 125 C and low passives 200 ns after the
* enable. Halving R and doubling C halves both the drop and the first slope
* and keeps the corner near 0.34 MHz.
xrct     vdd    ct_g   vss          sky130_fd_pr__res_xhigh_po w=0.35 l=1.25
xcct0    ct_g   vss                 sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xcct1    ct_g   vss                 sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xcct2    ct_g   vss                 sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xcct3    ct_g   vss                 sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* ------------------------------------------------------------------------------
* Drain supply
* ------------------------------------------------------------------------------
* With raw vdd on ct_d the oscillator pushed 110 MHz/V at 20 MHz, most of it
* through the drains' common mode. The follower drops about 0.39 V, which
* costs about a third of the swing. Its gate and drain share a potential, so
* it stays saturated only by its threshold, and a wider device with less drop
* left the 2f0 common-mode swing on ct_d pushing it into triode (64 MHz/V).
xreg     vdd    ct_ref ct_d   vss   sky130_fd_pr__nfet_03v3_nvt   w=800  l=0.8  nf=80 ad=116 as=118.9 pd=823.2 ps=843.8

* gate filter, 240 kohm and 9.5 pF, corner near 70 kHz
xrref    vdd    ct_ref vss          sky130_fd_pr__res_xhigh_po w=0.35 l=35
xcref0   ct_ref vss                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref1   ct_ref vss                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref2   ct_ref vss                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref3   ct_ref vss                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref4   ct_ref vss                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* return for the drains' 2f0 common-mode current
xcdec    ct_d   vss                 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Wake bypass
* ------------------------------------------------------------------------------
* On a start the core's gates and the follower's source step, and through
* the core's and the follower's gate capacitance they pulled ct_g by 80 mV
* and ct_ref by 30 mV, which took microseconds to return through 240 kohm.
* For about 90 ns after en rises a PMOS ties each of them to vdd, their
* running level, so they start the ripple filtering already settled. The
* pulse is en, delayed by 0.44 Mohm and 0.3 pF, inverted and gated with en.
xrwd     en     wd     vss          sky130_fd_pr__res_xhigh_po w=0.35 l=60
xcwd     wd     vss                 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xwip     wdb    wd     vdd    vdd   sky130_fd_pr__pfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xwin     wdb    wd     vss    vss   sky130_fd_pr__nfet_01v8       w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
xwnp1    byb    en     vdd    vdd   sky130_fd_pr__pfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnp2    byb    wdb    vdd    vdd   sky130_fd_pr__pfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnn1    byb    en     wns    vss   sky130_fd_pr__nfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnn2    wns    wdb    vss    vss   sky130_fd_pr__nfet_01v8       w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyref   ct_ref byb    vdd    vdd   sky130_fd_pr__pfet_01v8       w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* ct_g carries the 2f0 common mode over vdd, so its switch is a 5 V device.
* At 20 um it left ct_g 2 mV under vdd at ss_cold and 125 C when the bypass
* opened, which the 52 pF then took 0.5 us to make up.
xbyctg   ct_g   byb    vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=80   l=0.5  nf=8  ad=11.6 as=14.5 pd=82.32 ps=102.9

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* estimated routing to the coil and to the loop filter
cwdp     d_p    vss    10f
cwdn     d_n    vss    10f
cwgp     g_p    vss    10f
cwgn     g_n    vss    10f
cwt      tail   vss    5f
cwct     ct_d   vss    10f
cwvi     vint   vss    10f
cwvl     vlow   vss    5f
cwgl     vgl    vss    10f
cwph     vph    vss    5f
cwvp     vp     vss    10f

.ends vco
