clk_rail_ac : DC level, supply rejection and impedance of clk_rail
* ------------------------------------------------------------------------------
* clk_rail_ac.sp : clk_rail level, rejection and output impedance
* ------------------------------------------------------------------------------

Vsup vdd 0 dc {vdd} ac 0

* load bias, about 60 uA from a poly resistor into a diode
XRL vdd nbd 0 sky130_fd_pr__res_high_po w=1.41 l=76
XML0 nbd nbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The diode follows vdd ripple about 26 dB down, and the loads would turn it
* into a current that no CMOS stage on vdd_clk draws. 100 kohm and 20 pF take
* it off the load gates, which then sit near 60 dB under vdd at 20 MHz.
XRLF nbd nbl 0 sky130_fd_pr__res_high_po w=0.35 l=102
XCLF nbl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* 6 mA case
X6 vdd 0 rail6 clk_rail
Vm6 rail6 s6 0
XML6 s6 nbl 0 0 sky130_fd_pr__nfet_01v8 w=440 l=1 nf=44 ad=128 as=128 pd=924 ps=924
XCL6 rail6 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
I6 0 rail6 dc 0 ac 0

* 3 mA case
X3 vdd 0 rail3 clk_rail
Vm3 rail3 s3 0
XML3 s3 nbl 0 0 sky130_fd_pr__nfet_01v8 w=220 l=1 nf=22 ad=64 as=64 pd=462 ps=462
XCL3 rail3 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* heavy case, at least 9 mA at the slow corner, for the level at the low supply
X9 vdd 0 rail9 clk_rail
Vm9 rail9 s9 0
XML9 s9 nbl 0 0 sky130_fd_pr__nfet_01v8 w=860 l=1 nf=86 ad=250 as=250 pd=1800 ps=1800
XCL9 rail9 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.control
op
let v6 = v(rail6)
let v3 = v(rail3)
let v9 = v(rail9)
let i6 = i(vm6)*1e3
let i3 = i(vm3)*1e3
let i9 = i(vm9)*1e3
echo "vdd_clk_6ma = $&v6"
echo "vdd_clk_3ma = $&v3"
echo "vdd_clk_heavy = $&v9"
echo "iload_6ma = $&i6"
echo "iload_3ma = $&i3"
echo "iload_heavy = $&i9"

* rejection of a vdd ripple at 20 MHz, as attenuation in dB
alter vsup acmag = 1
ac lin 1 20meg 20meg
let r6 = -db(mag(v(rail6)))
let r3 = -db(mag(v(rail3)))
let r9 = -db(mag(v(rail9)))
echo "rejection_20meg_db_6ma = $&r6"
echo "rejection_20meg_db_3ma = $&r3"
echo "rejection_20meg_db_heavy = $&r9"
alter vsup acmag = 0

* output impedance, 1 A into the 6 mA rail
alter i6 acmag = 1
ac lin 1 100meg 100meg
let z100 = mag(v(rail6))
echo "zout_100meg_ohm = $&z100"
ac lin 1 2g 2g
let z2g = mag(v(rail6))
echo "zout_2g_ohm = $&z2g"
.endc

.end
