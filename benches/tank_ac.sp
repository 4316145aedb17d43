tank_ac : drain impedance of the class-F tank loaded by the oscillator
* ------------------------------------------------------------------------------
* tank_ac.sp : class-F impedance peaks at the drains
* ------------------------------------------------------------------------------

* The oscillator is disabled (en low), so the core pair adds only its
* capacitance and the tank is seen without negative resistance.

.param code  = 31
.param vpv   = 0.90
.param vintv = 0.85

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
ven    en     0    0

vb5    b5     0    {bit5 * vdd}
vb4    b4     0    {bit4 * vdd}
vb3    b3     0    {bit3 * vdd}
vb2    b2     0    {bit2 * vdd}
vb1    b1     0    {bit1 * vdd}
vb0    b0     0    {bit0 * vdd}

* differential test current into the drains
itp    0      d_p  dc 0 ac 0.5
itn    0      d_n  dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Oscillator, tank and divider input load
* ------------------------------------------------------------------------------
xvco   vdd vss en b5 b4 b3 b2 b1 b0 vp vint vg ib d_p d_n g_p g_n ct_g ct_d vco
xtank  d_p d_n g_p g_n ct_d ct_g vss tank
cldp   d_p    0    30f
cldn   d_n    0    30f

* The first Newton step of the operating point overflows the varactor
* model's log(cosh) with the bias cell in place, so gmin stepping starts at once.
.option noopiter
.ac lin 3801 1g 20g

.control
run
let zdd = v(d_p) - v(d_n)
let zgd = v(g_p) - v(g_n)
let zmag = mag(zdd)
let zph = ph(zdd)
meas ac f1 when zph=0 fall=1
meas ac f2 when zph=0 fall=2
meas ac z1 find zmag at=f1
meas ac z2 find zmag at=f2
let ratio = f2 / f1
let f1_ghz = f1 / 1e9
let f2_ghz = f2 / 1e9
let zg = mag(zgd)
meas ac zg1 find zg at=f1
echo "f1_ghz = $&f1_ghz"
echo "f2_ghz = $&f2_ghz"
echo "f2_over_f1 = $&ratio"
echo "z1_ohm = $&z1"
echo "z2_ohm = $&z2"
echo "zgd1_ohm = $&zg1"
.endc
.end
