vco_enable : wake of the class-F oscillator on en, vlow and frequency over the first microsecond, and stop
* ------------------------------------------------------------------------------
* vco_enable.sp : oscillator wake, drift after start and stop on en
* ------------------------------------------------------------------------------

* en rises at 2 ns through 200 ohm and falls at 1.05 us. A small differential
* kick every 4 ns until 42 ns stands in for device noise, which ngspice does
* not simulate in transient. The bias cell runs from time zero, as in standby.

.param code  = 12
.param vpv   = 0.90
.param vintv = 0.85
.param ton   = 2n
.param toff  = 1.05u
.param tstop = 1.07u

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

* enable from a logic driver, 200 ohm and 20 fF of wire
vensrc ensrc  0    pwl(0 0 {ton} 0 {ton + 50p} {vdd} {toff} {vdd} {toff + 50p} 0)
ren    ensrc  en   200
cwen   en     0    20f

vb5    b5     0    {bit5 * vdd}
vb4    b4     0    {bit4 * vdd}
vb3    b3     0    {bit3 * vdd}
vb2    b2     0    {bit2 * vdd}
vb1    b1     0    {bit1 * vdd}
vb0    b0     0    {bit0 * vdd}

* differential kicks every 4 ns until the swing has grown
ikick  d_n    d_p  pwl(0 0 2.3n 0 2.32n 100u 2.37n 100u 2.39n 0 6.3n 0 6.32n 100u 6.37n 100u 6.39n 0 10.3n 0 10.32n 100u 10.37n 100u 10.39n 0 14.3n 0 14.32n 100u 14.37n 100u 14.39n 0 18.3n 0 18.32n 100u 18.37n 100u 18.39n 0 22.3n 0 22.32n 100u 22.37n 100u 22.39n 0 26.3n 0 26.32n 100u 26.37n 100u 26.39n 0 30.3n 0 30.32n 100u 30.37n 100u 30.39n 0 34.3n 0 34.32n 100u 34.37n 100u 34.39n 0 38.3n 0 38.32n 100u 38.37n 100u 38.39n 0)

* ------------------------------------------------------------------------------
* Oscillator, tank and divider input load
* ------------------------------------------------------------------------------
xvco   vdd vss en b5 b4 b3 b2 b1 b0 vp vint vg ib d_p d_n g_p g_n ct_g ct_d vco
xtank  d_p d_n g_p g_n ct_d ct_g vss tank
cldp   d_p    0    30f
cldn   d_n    0    30f

* Tighter truncation control keeps ngspice from a Newton step that overflows
* the varactor model's log(cosh) at a 5 ps maximum step, and noopiter starts
* the operating point with gmin stepping for the same reason. gmin falls by
* 3 a step, because with the default 10 a trial point overflowed it at -40 C
* with high passives.
.option method=trap trtol=1 noopiter gminfactor=3
.tran 5p {tstop} 0 5p

.control
run
let vdiff = v(d_p) - v(d_n)

* swing and wake time, en at 2 ns
meas tran amp_on max vdiff from=1.03u to=1.05u
let thr = 0.9 * amp_on
meas tran t90 when vdiff=$&thr rise=1
let t_wake_ns = (t90 - 2n) * 1e9

* frequency over 16 cycles from each time after en, and its move to 1 us
meas tran first_50 when vdiff=0 rise=1 td=4.8e-08
meas tran last_50 when vdiff=0 rise=17 td=4.8e-08
let f_50ns_mhz = 16 / (last_50 - first_50) / 1e6
meas tran first_100 when vdiff=0 rise=1 td=9.8e-08
meas tran last_100 when vdiff=0 rise=17 td=9.8e-08
let f_100ns_mhz = 16 / (last_100 - first_100) / 1e6
meas tran first_200 when vdiff=0 rise=1 td=1.98e-07
meas tran last_200 when vdiff=0 rise=17 td=1.98e-07
let f_200ns_mhz = 16 / (last_200 - first_200) / 1e6
meas tran first_300 when vdiff=0 rise=1 td=2.98e-07
meas tran last_300 when vdiff=0 rise=17 td=2.98e-07
let f_300ns_mhz = 16 / (last_300 - first_300) / 1e6
meas tran first_500 when vdiff=0 rise=1 td=4.98e-07
meas tran last_500 when vdiff=0 rise=17 td=4.98e-07
let f_500ns_mhz = 16 / (last_500 - first_500) / 1e6
meas tran first_700 when vdiff=0 rise=1 td=6.98e-07
meas tran last_700 when vdiff=0 rise=17 td=6.98e-07
let f_700ns_mhz = 16 / (last_700 - first_700) / 1e6
meas tran first_1000 when vdiff=0 rise=1 td=9.98e-07
meas tran last_1000 when vdiff=0 rise=17 td=9.98e-07
let f_1000ns_mhz = 16 / (last_1000 - first_1000) / 1e6
let drift_50ns_mhz = f_50ns_mhz - f_1000ns_mhz
let drift_100ns_mhz = f_100ns_mhz - f_1000ns_mhz
let drift_200ns_mhz = f_200ns_mhz - f_1000ns_mhz
let drift_300ns_mhz = f_300ns_mhz - f_1000ns_mhz
let drift_500ns_mhz = f_500ns_mhz - f_1000ns_mhz
let drift_700ns_mhz = f_700ns_mhz - f_1000ns_mhz

* vlow before the wake, its extremes after it, and at 1 us
meas tran vlow_before find v(xvco.vlow) at=1.9n
meas tran vlow_min min v(xvco.vlow) from=2n to=1.002u
meas tran vlow_max max v(xvco.vlow) from=2n to=1.002u
meas tran vlow_1us avg v(xvco.vlow) from=0.992u to=1.002u
let vlow_dip_mv = (vlow_before - vlow_min) * 1e3
let vlow_rise_mv = (vlow_max - vlow_before) * 1e3
let vlow_move_mv = (vlow_1us - vlow_before) * 1e3

* stop, en falls at 1.05 us
meas tran amp_off max vdiff from=1.062u to=1.07u
meas tran idd_off avg i(vsup) from=1.062u to=1.07u
let idd_off_ua = -idd_off * 1e6

echo "amp_on_v = $&amp_on"
echo "t_wake_ns = $&t_wake_ns"
echo "f_1us_mhz = $&f_1000ns_mhz"
echo "drift_50ns_mhz = $&drift_50ns_mhz"
echo "drift_100ns_mhz = $&drift_100ns_mhz"
echo "drift_200ns_mhz = $&drift_200ns_mhz"
echo "drift_300ns_mhz = $&drift_300ns_mhz"
echo "drift_500ns_mhz = $&drift_500ns_mhz"
echo "drift_700ns_mhz = $&drift_700ns_mhz"
echo "vlow_before_v = $&vlow_before"
echo "vlow_dip_mv = $&vlow_dip_mv"
echo "vlow_rise_mv = $&vlow_rise_mv"
echo "vlow_move_mv = $&vlow_move_mv"
echo "amp_off_v = $&amp_off"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
