pfd_offset : systematic offset of the detector and integral pump, no mismatch
* ------------------------------------------------------------------------------
* pfd_offset.sp : detector and pump offset at lock
* ------------------------------------------------------------------------------

.option method=trap
.param vclk = {0.866*vdd}
.param skew = 0
.param period = 8n

* supplies and bias
vsup  vdd     0 {vdd}
vclkr vdd_clk 0 {vclk}
ven   en      0 {vdd}
iib   vdd     ib 50u

* ref from the 1.8 V rail with 50 ps edges, fb on vdd_clk with 20 ps edges,
* both through 200 ohm into 20 fF of wire
vrefd refd 0 pulse(0 {vdd} {2n} 50p 50p {period/2-50p} {period})
vfbd  fbd  0 pulse(0 {vclk} {2n+skew+15p} 20p 20p {period/2-20p} {period})
rref  refd ref 200
rfb   fbd  fb  200
cwref ref  0   20f
cwfb  fb   0   20f

xdet vdd_clk 0 en ref fb up up_b dn dn_b pfd

* pump load, outputs held at mid window
vop   op 0 0.9
voi   oi 0 0.9
xpump vdd 0 en up up_b dn dn_b ib op oi cp

.control
* The skew is read at the detector's pins, each input at half its swing, as
* the loop benches read the phase error. The integral pump's net charge in
* the third cycle is taken with fb about 10 ps early and 10 ps late, and the
* offset is the pin skew at which that charge crosses zero.
alterparam skew = -10p
reset
tran 1p 27n 0 5p
let ref_half = 0.5*v(vdd)[0]
let fb_half = 0.5*v(vdd_clk)[0]
meas tran t_ref_early when v(ref)=$&ref_half rise=3
meas tran t_fb_early when v(fb)=$&fb_half rise=3
meas tran q_early integ i(voi) from=17n to=25n
set skew_early = $&t_fb_early
set ref_early = $&t_ref_early
set charge_early = $&q_early

alterparam skew = 10p
reset
tran 1p 27n 0 5p
let ref_half = 0.5*v(vdd)[0]
let fb_half = 0.5*v(vdd_clk)[0]
meas tran t_ref_late when v(ref)=$&ref_half rise=3
meas tran t_fb_late when v(fb)=$&fb_half rise=3
meas tran q_late integ i(voi) from=17n to=25n

let early = $skew_early - $ref_early
let late = t_fb_late - t_ref_late
let slope = (q_late - $charge_early)/(late - early)
let offset = (early - $charge_early/slope)*1e12
let gain = slope*1e-12*1e15
echo "charge_gain_fc_per_ps = $&gain"
echo "offset_ps = $&offset"
.endc
.end
