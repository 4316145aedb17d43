lpf_hold: preset time, held droop and hold-switch steps of the integral node
* ------------------------------------------------------------------------------
* lpf_hold.sp : preset, droop and hold steps of vint
* ------------------------------------------------------------------------------

.option method=trap
.param vstart = 0.5
.param tpre   = 0.2u
.param vclk   = {0.866*vdd}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vsup  vdd     0 {vdd}
vclkr vdd_clk 0 {vclk}
vref  vref    0 0.9
vmid  vmid    0 0.85
iib   vdd     ib 50u

* ------------------------------------------------------------------------------
* Pumps, idle and enabled throughout as in standby
* ------------------------------------------------------------------------------

ven   en    0 {vdd}
vup   up    0 0
vupb  up_b  vdd_clk 0
vdn   dn    0 0
vdnb  dn_b  vdd_clk 0
xpump vdd 0 en up up_b dn dn_b ib out_p out_i cp

* ------------------------------------------------------------------------------
* Filter under test
* ------------------------------------------------------------------------------

* hold comes from tspc_div16's output inverter on vdd_clk, with 50 ps edges
* through 1 kohm and the floorplan's 15 fF wire; asserted from 1 us to 52 us
vholdd holdd  0 pwl(0 0 1u 0 1.00005u {vclk} 52u {vclk} 52.00005u 0)
rhold  holdd  hold 1k
chold  hold   0 15f

* preset pulse of 0.6 us at tpre, from logic on vdd
vpre  preset 0 pwl(0 0 {tpre} 0 {tpre+0.1n} {vdd} {tpre+0.6u} {vdd} {tpre+0.6u+0.1n} 0)

xfilt vdd 0 out_p out_i vref vmid hold preset vp vint lpf

* Well diodes of the integral varactor, as xwip and xwin in vco. They take
* most of the held leakage at 125 C.
xwip  0 vint sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
xwin  0 vint sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
cwint vint 0 15f

* ------------------------------------------------------------------------------
* Resistor copy
* ------------------------------------------------------------------------------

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

* Hold steps and droop, no preset. The droop is the fall of vint over 50 us,
* from 0.5 us after hold rises, as in the relock bench.
alterparam tpre = 100u
foreach tag 050 085 120
  let start = $tag/100
  alterparam vstart = $&start
  reset
  tran 0.1n 53u 0 20n uic
  meas tran v_before  find v(vint) at=0.99u
  meas tran v_step    find v(vint) at=1.1u
  meas tran v_held    find v(vint) at=1.5u
  meas tran v_end     find v(vint) at=51.5u
  meas tran v_last    find v(vint) at=51.99u
  meas tran v_after   find v(vint) at=52.5u
  let step_on = (v_step-v_before)*1e3
  let droop = (v_held-v_end)*1e3
  let step_off = (v_after-v_last)*1e3
  echo "hold_step_mv_$tag = $&step_on"
  echo "droop_mv_$tag = $&droop"
  echo "wake_step_mv_$tag = $&step_off"
end
.endc
.end
