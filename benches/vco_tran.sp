vco_tran : start-up, frequency and peak voltages of the class-F oscillator
* ------------------------------------------------------------------------------
* vco_tran.sp : oscillator start-up, frequency and stress
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param code  = 31
.param vpv   = 0.90
.param vintv = 0.85
.param tstop = 20n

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

* band bits through 1 kohm, as from a logic driver
vb5    bd5    0    {bit5 * vdd}
vb4    bd4    0    {bit4 * vdd}
vb3    bd3    0    {bit3 * vdd}
vb2    bd2    0    {bit2 * vdd}
vb1    bd1    0    {bit1 * vdd}
vb0    bd0    0    {bit0 * vdd}
rb5    bd5    b5   1k
rb4    bd4    b4   1k
rb3    bd3    b3   1k
rb2    bd2    b2   1k
rb1    bd1    b1   1k
rb0    bd0    b0   1k

* small differential kick to start the oscillation
ikick  d_n    d_p  pulse(0 100u 0.3n 20p 20p 50p 1)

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
define vmax(a, b) (a + b + abs(a - b)) / 2
let tend  = time[length(time) - 1]
let tmeas = tend - 6n
let tset  = 1n

* frequency over the last 16 cycles
let vdiff = v(d_p) - v(d_n)
meas tran t_first when vdiff=0 rise=1 td=$&tmeas
meas tran t_last  when vdiff=0 rise=17 td=$&tmeas
let f_ghz = 16 / (t_last - t_first) / 1e9

* supply current and start-up
meas tran idd avg i(vsup) from=$&tmeas
let idd_ma   = -idd * 1e3
let power_mw = -idd * 1e3 * v(vdd)[0]
meas tran vdiff_amp max vdiff from=$&tmeas
let thr = 0.9 * vdiff_amp
meas tran t_start when vdiff=$&thr rise=1
let t_start_ns = (t_start - 0.3n) * 1e9

* peak node voltages
meas tran vd_max max v(d_p) from=$&tset
meas tran vd_min min v(d_p) from=$&tset
meas tran vg_max max v(g_p) from=$&tset
meas tran vg_min min v(g_p) from=$&tset
let vari = v(xvco.vip) - v(vint)
let varp = v(xvco.vpp) - v(vp)
meas tran vari_max max vari from=$&tmeas
meas tran vari_min min vari from=$&tmeas
meas tran varp_max max varp from=$&tmeas
meas tran varp_min min varp from=$&tmeas
let var_amp_i = (vari_max - vari_min) / 2
let var_amp_p = (varp_max - varp_min) / 2

* 5 V devices: core pair, tail, bank switches and pull-downs
let core_p = vmax(vmax(abs(v(d_p) - v(g_n)), abs(v(d_p) - v(xvco.tail))), vmax(abs(v(g_n) - v(xvco.tail)), vmax(abs(v(d_p)), abs(v(g_n)))))
let core_n = vmax(vmax(abs(v(d_n) - v(g_p)), abs(v(d_n) - v(xvco.tail))), vmax(abs(v(g_p) - v(xvco.tail)), vmax(abs(v(d_n)), abs(v(g_p)))))
let tail = vmax(abs(v(xvco.tail) - v(xvco.tgate)), abs(v(xvco.tail)))
let bank5 = vmax(vmax(abs(v(xvco.b5p) - v(xvco.b5n)), abs(v(xvco.b5p) - v(b5))), vmax(abs(v(xvco.b5n) - v(b5)), vmax(abs(v(xvco.b5p)), abs(v(xvco.b5n)))))
let bank4 = vmax(vmax(abs(v(xvco.b4p) - v(xvco.b4n)), abs(v(xvco.b4p) - v(b4))), vmax(abs(v(xvco.b4n) - v(b4)), vmax(abs(v(xvco.b4p)), abs(v(xvco.b4n)))))
let bank3 = vmax(vmax(abs(v(xvco.b3p) - v(xvco.b3n)), abs(v(xvco.b3p) - v(b3))), vmax(abs(v(xvco.b3n) - v(b3)), vmax(abs(v(xvco.b3p)), abs(v(xvco.b3n)))))
let bank2 = vmax(vmax(abs(v(xvco.b2p) - v(xvco.b2n)), abs(v(xvco.b2p) - v(b2))), vmax(abs(v(xvco.b2n) - v(b2)), vmax(abs(v(xvco.b2p)), abs(v(xvco.b2n)))))
let bank1 = vmax(vmax(abs(v(xvco.b1p) - v(xvco.b1n)), abs(v(xvco.b1p) - v(b1))), vmax(abs(v(xvco.b1n) - v(b1)), vmax(abs(v(xvco.b1p)), abs(v(xvco.b1n)))))
let bank0 = vmax(vmax(abs(v(xvco.b0p) - v(xvco.b0n)), abs(v(xvco.b0p) - v(b0))), vmax(abs(v(xvco.b0n) - v(b0)), vmax(abs(v(xvco.b0p)), abs(v(xvco.b0n)))))
let bank = vmax(vmax(vmax(bank5, bank4), vmax(bank3, bank2)), vmax(bank1, bank0))
let hv = vmax(vmax(core_p, core_n), vmax(tail, bank))
meas tran stress_5v_v max hv from=$&tset

* varactors, every terminal pair (c0 coupled side, c1 control, b substrate)
let var_i = vmax(vmax(abs(v(xvco.vip) - v(vint)), abs(v(xvco.vin) - v(vint))), vmax(vmax(abs(v(xvco.vip)), abs(v(xvco.vin))), abs(v(vint))))
let var_p = vmax(vmax(abs(v(xvco.vpp) - v(vp)), abs(v(xvco.vpn) - v(vp))), vmax(vmax(abs(v(xvco.vpp)), abs(v(xvco.vpn))), abs(v(vp))))
let var = vmax(var_i, var_p)
meas tran stress_var_v max var from=$&tset

* 1.8 V devices: enable logic and tail gate switches
let lv = vmax(vmax(abs(v(vdd) - v(xvco.tgate)), abs(v(xvco.tgate))), vmax(abs(v(vdd) - v(xvco.tmid)), abs(v(vdd))))
meas tran stress_lv_v max lv from=$&tset

let margin_5v  = 5.5 - stress_5v_v
let margin_var = 1.98 - stress_var_v
let margin_lv  = 1.98 - stress_lv_v
let stress_margin_v = vmax(0, 0) + margin_5v
if margin_var < stress_margin_v
  let stress_margin_v = margin_var
end
if margin_lv < stress_margin_v
  let stress_margin_v = margin_lv
end

echo "f_ghz = $&f_ghz"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "t_start_ns = $&t_start_ns"
echo "vd_max = $&vd_max"
echo "vd_min = $&vd_min"
echo "vg_max = $&vg_max"
echo "vg_min = $&vg_min"
echo "var_amp_i = $&var_amp_i"
echo "var_amp_p = $&var_amp_p"
echo "stress_5v_v = $&stress_5v_v"
echo "stress_var_v = $&stress_var_v"
echo "stress_lv_v = $&stress_lv_v"
echo "stress_margin_v = $&stress_margin_v"
.endc
.end
