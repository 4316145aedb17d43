cp_first: pump charge of the first and of a later comparison, divider and fast fb edges
* ------------------------------------------------------------------------------
* cp_first.sp : first and later comparison charge of both pumps
* ------------------------------------------------------------------------------

.option method=trap
.param vclk   = {0.866*vdd}
.param period = 8n
.param first  = 18.2n
.param shift  = 0
.param fbfast = 0

* ==============================================================================
* Supplies and bias
* ==============================================================================

vsup  vdd     0 {vdd}
vclkr vdd_clk 0 {vclk}
vref  vref    0 0.9
vmid  vmid    0 0.85
ven   en      0 {vdd}
vpre  preset  0 0
vhld  hold    0 0

* ==============================================================================
* Reference, divider clock and release
* ==============================================================================

* ref from the 1.8 V rail with 50 ps edges through 200 ohm. The two edges
* before the first comparison stay put, and shift moves every edge from the
* first comparison on, as the loop bench moves its reference.
vrefa refd refb pwl(0 0 {first-16n} 0 {first-15.95n} {vdd} {first-12n} {vdd} {first-11.95n} 0
+                   {first-8n} 0 {first-7.95n} {vdd} {first-4n} {vdd} {first-3.95n} 0)
vrefb refb 0    pulse(0 {vdd} {first+shift} 50p 50p {period/2-50p} {period})
rref  refd ref  200
cwref ref  0    20f

* 2.0 GHz clock with 50 ps edges through 200 ohm in place of the feedback
* converter, and arm from the logic one reference period before release
vck   ck_s  0   pulse(0 {vclk} 0 50p 50p 200p 500p)
rck   ck_s  clk 200
varm  arm_s 0   pwl(0 0 {first-15n} 0 {first-14.95n} {vdd})
rarm  arm_s arm 1k

xtspc vdd_clk 0 clk ref arm hold fb_d run hold_lpf tspc_div16
cwfb  fb_d     0 20f
cwrun run      0 10f
cwhld hold_lpf 0 15f

* ==============================================================================
* Divider copy (chain d), as in pll_top
* ==============================================================================

xdet_d  vdd_clk 0 run ref fb_d up_d up_b_d dn_d dn_b_d pfd
iib_d   vdd ib_d 50u
xpump_d vdd 0 en up_d up_b_d dn_d dn_b_d ib_d pump_p_d pump_i_d cp
vsp_d   pump_p_d vp_d    0
vsi_d   pump_i_d out_i_d 0
xfilt_d vdd 0 vp_d out_i_d vref vmid hold_lpf preset vp_d vint_d lpf

* The oscillator's tuning inputs, as MIM capacitors of the measured varactor
* loads (about 0.5 pF on vp and 0.7 pF on vint), with the integral varactor's
* well diodes and the floorplan's wires
xcvp_d  vp_d   0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcvi_d  vint_d 0 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xwip_d  0 vint_d sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
xwin_d  0 vint_d sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
cwvp_d  vp_d   0 15f
cwvi_d  vint_d 0 15f

* ==============================================================================
* Fast copy (chain f), fb as the behavioural divider gives it
* ==============================================================================

* fb with a 40 ps edge through 200 ohm, high until the divider's fb falls,
* rising fbfast after the unshifted reference from the first comparison on.
* run and hold reach this copy 0.25 ns after the reference's falling edge,
* where the divider's own arrive.
vfbt  fbs  fbh pulse(0 {vclk} {first+fbfast+5p} 40p 40p {period/2-40p} {period})
vfbh  fbh  0   pwl(0 {vclk} {first-3.85n} {vclk} {first-3.81n} 0)
rfb   fbs  fb_f 200
cwfbf fb_f 0   20f
vrunf runs 0   pwl(0 0 {first-3.75n} 0 {first-3.7n} {vclk})
rrunf runs run_f 1k
crunf run_f 0  10f
vhldf hlds 0   pwl(0 {vclk} {first-3.73n} {vclk} {first-3.68n} 0)
rhldf hlds hold_f 1k
chldf hold_f 0 15f

xdet_f  vdd_clk 0 run_f ref fb_f up_f up_b_f dn_f dn_b_f pfd
iib_f   vdd ib_f 50u
xpump_f vdd 0 en up_f up_b_f dn_f dn_b_f ib_f pump_p_f pump_i_f cp
vsp_f   pump_p_f vp_f    0
vsi_f   pump_i_f out_i_f 0
xfilt_f vdd 0 vp_f out_i_f vref vmid hold_f preset vp_f vint_f lpf
xcvp_f  vp_f   0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcvi_f  vint_f 0 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xwip_f  0 vint_f sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
xwin_f  0 vint_f sky130_fd_pr__model__parasitic__diode_pd2nw area=311.0 perim=72.0
cwvp_f  vp_f   0 15f
cwvi_f  vint_f 0 15f

.ic v(vint_d)=0.87 v(vp_d)=0.9 v(vint_f)=0.87 v(vp_f)=0.9

.control
set numdgt=6

* ------------------------------------------------------------------------------
* Natural first comparison of each copy
* ------------------------------------------------------------------------------

* Vectors are made before the first run, because a vector made later belongs
* to that run's plot and is lost at the next one. Each table holds the four
* skews in turn, and for each the divider copy's first and twelfth
* comparison, then the fast copy's.
let natural_d = 0
let natural_f = 0
let targets = vector(4)
let targets[0] = -100e-12
let targets[1] = -30e-12
let targets[2] = 30e-12
let targets[3] = 100e-12
let skews = vector(16)
let q_p = vector(16)
let q_i = vector(16)
let w_up = vector(16)
let w_dn = vector(16)
let k = 0
let j = 1
let slot = 0
let start = 0
let stop = 0
let n_ref = 0
let value = 0
let zero = 0
let low = 0
let high = 0

alterparam shift = 0
alterparam fbfast = 0
reset
tran 1p 20n 0 5p
let ref_half = 0.5*v(vdd)[0]
let fb_half = 0.5*v(vdd_clk)[0]
meas tran t_ref when v(ref)=$&ref_half rise=3
meas tran t_fb_d when v(fb_d)=$&fb_half rise=1
meas tran t_fb_f when v(fb_f)=$&fb_half rise=1
let natural_d = t_fb_d - t_ref
let natural_f = t_fb_f - t_ref
let value = natural_d*1e12
echo "natural_ps = $&value"

* 20 % to 80 % rise of each input at the detector pin
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran ref_rise trig v(ref) val=$&low rise=3 targ v(ref) val=$&high rise=3
let low = 0.2*v(vdd_clk)[0]
let high = 0.8*v(vdd_clk)[0]
meas tran fb_d_rise trig v(fb_d) val=$&low rise=1 targ v(fb_d) val=$&high rise=1
meas tran fb_f_rise trig v(fb_f) val=$&low rise=1 targ v(fb_f) val=$&high rise=1
let value = ref_rise*1e12
echo "ref_rise_ps = $&value"
let value = fb_d_rise*1e12
echo "fb_rise_ps_d = $&value"
let value = fb_f_rise*1e12
echo "fb_rise_ps_f = $&value"

* ------------------------------------------------------------------------------
* Four skews, first and twelfth comparison of both copies
* ------------------------------------------------------------------------------

* The reference moves so that the divider copy's comparisons fall at each
* target skew, and the fast copy's fb is placed where the divider's falls.
* Each charge is taken over one reference period from 1 ns before the
* earlier edge.
set tags = ( m100_ m30_ p30_ p100_ )
set nodes = ( d d f f )
set picks = ( 1 12 1 12 )
set labels = ( d_first d_later f_first f_later )
while k < 4
  let value = natural_d - targets[k]
  alterparam shift = $&value
  let value = natural_d - natural_f
  alterparam fbfast = $&value
  reset
  tran 1p 114n 0 5p
  let ref_half = 0.5*v(vdd)[0]
  let fb_half = 0.5*v(vdd_clk)[0]
  let n = k + 1
  set tag = $tags[$&n]
  let j = 1
  while j < 5
    set node = $nodes[$&j]
    set pick = $picks[$&j]
    set label = $labels[$&j]
    let n_ref = $pick + 2

    * A failed measure keeps the value set here, 1 s or 1 C, and is reported.
    let t_ref = 1
    let t_fb = 1
    let charge_p = 1
    let charge_i = 1
    let width_up = 1
    let width_dn = 1
    meas tran t_ref when v(ref)=$&ref_half rise=$&n_ref
    meas tran t_fb when v(fb_$node)=$&fb_half rise=$pick
    let start = t_ref - 1n
    if t_fb < t_ref
      let start = t_fb - 1n
    end
    let stop = start + 8n
    meas tran charge_p integ i(vsp_$node) from=$&start to=$&stop
    meas tran charge_i integ i(vsi_$node) from=$&start to=$&stop
    meas tran width_up trig v(up_$node) val=$&fb_half rise=$pick targ v(up_$node) val=$&fb_half fall=$pick
    meas tran width_dn trig v(dn_$node) val=$&fb_half rise=$pick targ v(dn_$node) val=$&fb_half fall=$pick
    if t_ref + t_fb + charge_p + charge_i + width_up + width_dn > 0.5
      echo "Error: a measure of $label at $tag failed"
    end
    let slot = 4*k + j - 1
    let skews[slot] = (t_fb - t_ref)*1e12
    let q_p[slot] = charge_p*1e15
    let q_i[slot] = charge_i*1e15
    let w_up[slot] = width_up*1e12
    let w_dn[slot] = width_dn*1e12
    let value = skews[slot]
    echo "skew_ps_$tag$label = $&value"
    let value = q_p[slot]
    echo "q_p_fc_$tag$label = $&value"
    let value = q_i[slot]
    echo "q_i_fc_$tag$label = $&value"
    let value = w_up[slot]
    echo "up_width_ps_$tag$label = $&value"
    let value = w_dn[slot]
    echo "dn_width_ps_$tag$label = $&value"
    let j = j + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Zero-charge skew from the 30 ps pair
* ------------------------------------------------------------------------------

let j = 1
while j < 5
  set label = $labels[$&j]
  let slot = 4 + j - 1
  let zero = skews[slot] - q_i[slot]*(skews[slot+4] - skews[slot])/(q_i[slot+4] - q_i[slot])
  echo "zero_i_ps_$label = $&zero"
  let zero = skews[slot] - q_p[slot]*(skews[slot+4] - skews[slot])/(q_p[slot+4] - q_p[slot])
  echo "zero_p_ps_$label = $&zero"
  let j = j + 1
end
.endc
.end
