lpf_hold: preset time, held droop and hold-switch step of the integral node
* ------------------------------------------------------------------------------
* lpf_hold.sp : preset, droop and hold step of vint
* ------------------------------------------------------------------------------

.option method=trap
.param vstart = 0.5
.param tpre = 0.2u
.param ci = 30p

* supplies, references and bias
vsup  vdd   0 {vdd}
vref  vref  0 0.9
vmid  vmid  0 0.85
iib   vdd   ib 50u
vclkr vdd_clk 0 {0.866*vdd}

* pump idle, then disabled together with hold at 1 us
ven   en    0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vup   up    0 0
vupb  up_b  vdd_clk 0
vdn   dn    0 0
vdnb  dn_b  vdd_clk 0
xpump vdd 0 en up up_b dn dn_b ib out_p out_i cp

* preset pulse of 0.6 us at tpre; hold from 1 us to 51 us
vpre  preset 0 pwl(0 0 {tpre} 0 {tpre+0.1n} {vdd} {tpre+0.6u} {vdd} {tpre+0.6u+0.1n} 0)
vhold hold   0 pwl(0 0 1u 0 1.0001u {vdd} 51u {vdd} 51.0001u 0)
xfilt vdd 0 out_p out_i vref vmid hold preset vp vint lpf

* filter resistor measured on a second copy, 10 uA into vp
irx   0 vpx 10u
xres  vdd 0 vpx oix vref vmid 0 0 vpx vix lpf

.ic v(vint)={vstart} v(out_i)={vstart}

.control
set numdgt=4
op
let r_kohm = (v(vpx)-v(vref))/10u/1e3
echo "filter_r_kohm = $&r_kohm"

* preset from 0.5 V
alterparam vstart = 0.5
alterparam tpre = 0.2u
reset
tran 0.1n 0.8u 0 2n uic
meas tran tset when v(vint)=0.849 cross=1
let preset_ns = (tset-0.2u)*1e9
echo "preset_settle_ns = $&preset_ns"

* droop and hold steps, no preset
alterparam tpre = 100u
alterparam vstart = 0.5
reset
tran 0.1n 52u 0 20n uic
meas tran v1 find v(vint) at=0.99u
meas tran v2 find v(vint) at=1.1u
meas tran v3 find v(vint) at=50.99u
meas tran v4 find v(vint) at=51.5u
let step_on = (v2-v1)*1e3
let droop = (v3-v2)*1e3
let leak = 30p*(v2-v3)/49.89u*1e12
let step_off = (v4-v3)*1e3
echo "hold_step_mv_050 = $&step_on"
echo "droop_mv_050 = $&droop"
echo "leak_pa_050 = $&leak"
echo "wake_step_mv_050 = $&step_off"

alterparam vstart = 1.2
reset
tran 0.1n 52u 0 20n uic
meas tran v1 find v(vint) at=0.99u
meas tran v2 find v(vint) at=1.1u
meas tran v3 find v(vint) at=50.99u
meas tran v4 find v(vint) at=51.5u
let step_on = (v2-v1)*1e3
let droop = (v3-v2)*1e3
let leak = 30p*(v2-v3)/49.89u*1e12
let step_off = (v4-v3)*1e3
echo "hold_step_mv_120 = $&step_on"
echo "droop_mv_120 = $&droop"
echo "leak_pa_120 = $&leak"
echo "wake_step_mv_120 = $&step_off"
.endc
.end
