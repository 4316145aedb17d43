vco_enable : wake and stop of the class-F oscillator on en
* ------------------------------------------------------------------------------
* vco_enable.sp : oscillator wake and stop on en
* ------------------------------------------------------------------------------

* en rises at 2 ns and falls at 45 ns. A small differential kick every 4 ns
* stands in for device noise, which ngspice does not simulate in transient.

.param code  = 31
.param vpv   = 0.90
.param vintv = 0.85
.param tstop = 60n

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
ven    en     0    pwl(0 0 2n 0 2.1n {vdd} 45n {vdd} 45.1n 0)

vb5    b5     0    {bit5 * vdd}
vb4    b4     0    {bit4 * vdd}
vb3    b3     0    {bit3 * vdd}
vb2    b2     0    {bit2 * vdd}
vb1    b1     0    {bit1 * vdd}
vb0    b0     0    {bit0 * vdd}

ikick  d_n    d_p  pulse(0 100u 2.3n 20p 20p 50p 4n)

* ------------------------------------------------------------------------------
* Oscillator, tank and divider input load
* ------------------------------------------------------------------------------
xvco   vdd vss en b5 b4 b3 b2 b1 b0 vp vint vg ib d_p d_n g_p g_n ct_g ct_d vco
xtank  d_p d_n g_p g_n ct_d ct_g vss tank
cldp   d_p    0    30f
cldn   d_n    0    30f

* Tighter truncation control keeps ngspice from a Newton step that overflows
* the varactor model's log(cosh) at a 5 ps maximum step, and noopiter starts
* the operating point with gmin stepping for the same reason.
.option method=trap trtol=1 noopiter
.tran 5p {tstop} 0 5p

.control
run
let vdiff = v(d_p) - v(d_n)
meas tran amp_on  max vdiff from=40n to=45n
meas tran amp_off max vdiff from=55n to=60n
let thr = 0.9 * amp_on
meas tran t90 when vdiff=$&thr rise=1
meas tran idd_off avg i(vsup) from=55n to=60n
let t_wake_ns  = (t90 - 2n) * 1e9
let idd_off_ua = -idd_off * 1e6
echo "amp_on_v = $&amp_on"
echo "amp_off_v = $&amp_off"
echo "t_wake_ns = $&t_wake_ns"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
