vco_loop : small-signal loop gain of the class-F oscillator at start-up
* ------------------------------------------------------------------------------
* vco_loop.sp : start-up loop gain by Tian's method
* ------------------------------------------------------------------------------

* The loop is broken between the secondary coil (gt_p, gt_n) and the gate
* side of the oscillator (g_p, g_n), at the start-up operating point. Two
* differential AC runs (voltage, then current injection) give the return
* ratio T. The loop gain is -T at the frequency where T is real and negative.

.param code  = 63
.param vpv   = 0.90
.param vintv = 0.85
.param vinj  = 1
.param iinj  = 0

.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit0 = {code             - 2 * floor(code / 2)}

* ------------------------------------------------------------------------------
* Outside world
* ------------------------------------------------------------------------------
vsup   vdd    0    {vdd}
vvss   vss    0    0
* bias cell on its own supply, so that i(vsup) is the oscillator's alone
vsupb  vddb   0    {vdd}
xbias  vddb vss vddb ib_cp ib_cml ib_buf ib vref vmid vg bias
xdcp   ib_cp  ib_cp  vss vss sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xdcml  ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xdbuf  ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.06 pd=25.38 ps=29.44
vprop  vp     0    {vpv}
vintg  vint   0    {vintv}
ven    en     0    {vdd}

vb5    b5     0    {bit5 * vdd}
vb4    b4     0    {bit4 * vdd}
vb3    b3     0    {bit3 * vdd}
vb2    b2     0    {bit2 * vdd}
vb1    b1     0    {bit1 * vdd}
vb0    b0     0    {bit0 * vdd}

* ------------------------------------------------------------------------------
* Loop probe, differential
* ------------------------------------------------------------------------------
vbp    gt_p   g_p  dc 0 ac {vinj}
vbn    gt_n   g_n  dc 0 ac {vinj} 180
iip    0      gt_p dc 0 ac {iinj}
iin    0      gt_n dc 0 ac {iinj} 180

* ------------------------------------------------------------------------------
* Oscillator, tank and divider input load
* ------------------------------------------------------------------------------
xvco   vdd vss en b5 b4 b3 b2 b1 b0 vp vint vg ib d_p d_n g_p g_n ct_g ct_d vco
xtank  d_p d_n gt_p gt_n ct_d ct_g vss tank
cldp   d_p    0    30f
cldn   d_n    0    30f

* The first Newton step of the operating point overflows the varactor
* model's log(cosh) with the bias cell in place, so gmin stepping starts at once.
.option noopiter

.control
ac lin 2001 2g 7g
let ia = (i(vbp) - i(vbn)) / 2
let vb = (v(gt_p) - v(gt_n)) / 2
alterparam vinj = 0
alterparam iinj = 1
reset
ac lin 2001 2g 7g
let ic = (i(vbp) - i(vbn)) / 2
let vd = (v(gt_p) - v(gt_n)) / 2
let ia = ac1.ia
let vb = ac1.vb
let t = -1 / (1 - 1 / (2 * (ia * vd - vb * ic) + vb + ic))
let tim = imag(t)
let tre = -real(t)
meas ac f_loop when tim=0 cross=1
meas ac loop_gain find tre at=f_loop
let f_loop_ghz = f_loop / 1e9
echo "f_loop_ghz = $&f_loop_ghz"
echo "loop_gain = $&loop_gain"
.endc
.end
