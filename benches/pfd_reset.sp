pfd_reset: detector reset width, linearity and delay asymmetry into the pump load
* ------------------------------------------------------------------------------
* pfd_reset.sp : reset width, skew response and output alignment
* ------------------------------------------------------------------------------

.option method=trap
.param vclk = {0.866*vdd}
.param skew = 0
.param period = 8n
.param unlike = 0
.param refhigh = {unlike > 0.5 ? vdd : vclk}
.param fbedge = {unlike > 0.5 ? 20p : 50p}

* supplies and bias
vsup  vdd   0 {vdd}
vclkr vdd_clk 0 {vclk}
ven   en    0 {vdd}
iib   vdd   ib 50u

* reference and feedback clocks through 200 ohm with 50 ps edges (ref leads fb by skew)
* The unlike case takes ref from the 1.8 V rail and fb with a 20 ps edge, both
* crossing half their swing at the same time, as the loop sees them.
vrefd refd  0 pulse(0 {refhigh} {2n} 50p 50p {period/2-50p} {period})
vfbd  fbd   0 pulse(0 {vclk} {2n+skew+25p-fbedge/2} {fbedge} {fbedge} {period/2-fbedge} {period})
rref  refd  ref 200
rfb   fbd   fb  200

xdet vdd_clk 0 en ref fb up up_b dn dn_b pfd

* pump load with its outputs held at mid window
vop   op    0 0.9
voi   oi    0 0.9
xpump vdd 0 en up up_b dn dn_b ib op oi cp

.control
set numdgt=4
set skews = ( -20p -10p 0 10p 20p )
set tags = ( m20 m10 0 p10 p20 )
let k = 1
repeat 5
  alterparam skew = $skews[$&k]
  set tag = $tags[$&k]
  reset
  tran 1p 27n 0 5p
  let half = 0.5*v(vdd_clk)[0]
  meas tran wup   trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran wdn   trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  meas tran tdu   trig v(ref) val=$&half rise=3 targ v(up) val=$&half rise=3
  meas tran tdd   trig v(fb)  val=$&half rise=3 targ v(dn) val=$&half rise=3
  meas tran sk_ur trig v(up)  val=$&half rise=3 targ v(up_b) val=$&half fall=3
  meas tran sk_uf trig v(up)  val=$&half fall=3 targ v(up_b) val=$&half rise=3
  meas tran sk_dr trig v(dn)  val=$&half rise=3 targ v(dn_b) val=$&half fall=3
  meas tran sk_df trig v(dn)  val=$&half fall=3 targ v(dn_b) val=$&half rise=3
  meas tran qnet_p integ i(vop) from=17n to=25n
  let w_up = wup*1e12
  let q_net = qnet_p*1e15
  let t_off = qnet_p/500u*1e12
  let w_dn = wdn*1e12
  let w_diff = (wup-wdn)*1e12
  let d_up = tdu*1e12
  let d_dn = tdd*1e12
  let d_asym = (tdu-tdd)*1e12
  let s1 = sk_ur*1e12
  let s2 = sk_uf*1e12
  let s3 = sk_dr*1e12
  let s4 = sk_df*1e12
  echo "up_width_ps_$tag = $&w_up"
  echo "dn_width_ps_$tag = $&w_dn"
  echo "width_diff_ps_$tag = $&w_diff"
  echo "delay_up_ps_$tag = $&d_up"
  echo "delay_dn_ps_$tag = $&d_dn"
  echo "delay_asym_ps_$tag = $&d_asym"
  echo "skew_up_rise_ps_$tag = $&s1"
  echo "skew_up_fall_ps_$tag = $&s2"
  echo "skew_dn_rise_ps_$tag = $&s3"
  echo "skew_dn_fall_ps_$tag = $&s4"
  echo "charge_fc_$tag = $&q_net"
  echo "charge_offset_ps_$tag = $&t_off"
  let k = k + 1
end

* unlike edges at zero skew
alterparam skew = 0
alterparam unlike = 1
reset
tran 1p 27n 0 5p
meas tran qnet_u integ i(vop) from=17n to=25n
let q_u = qnet_u*1e15
let t_u = qnet_u/500u*1e12
echo "charge_fc_unlike = $&q_u"
echo "charge_offset_ps_unlike = $&t_u"
.endc
.end
