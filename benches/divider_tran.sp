divider_tran : divide-by-2, six converters and divide-by-16 from a 4 GHz drain-like source

* ------------------------------------------------------------------------------
* divider_tran.sp : divider, converters and divide-by-16 bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options and parameters
* ------------------------------------------------------------------------------

.option method=trap
.param famp   = 1.5
.param tref0  = 5.1n
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies, bias and rail
* ------------------------------------------------------------------------------

vdd     vdd     0 {vdd}
vbuf    vbuf    0 {vdd}
rhalf1  vdd_clk vhalf 1meg
rhalf2  vhalf   0     1meg
rref1   vdd     vrefh 1meg
rref2   vrefh   0     1meg

xbias vdd 0 vdd ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias
xrail vdd 0 vdd_clk clk_rail

* receiving diodes of the pump and oscillator
xdcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail ammeters, one for every converter, the divider and the divide-by-16
vm_div  vdd_clk vc_div 0
vm_0    vdd_clk vc_0   0
vm_90   vdd_clk vc_90  0
vm_180  vdd_clk vc_180 0
vm_270  vdd_clk vc_270 0
vm_fb   vdd_clk vc_fb  0
vm_dm   vdd_clk vc_dm  0
vm_ts   vdd_clk vc_ts  0

* ------------------------------------------------------------------------------
* Oscillator drains
* ------------------------------------------------------------------------------

* drain-like drive, 1.5 V a side around vdd through 100 ohm
vsp src_p 0 sin({vdd} {famp} 4e9 0 0 0)
vsn src_n 0 sin({vdd} {famp} 4e9 0 0 180)
rsp src_p ck_p 100
rsn src_n ck_n 100

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

* rst released at 1 ns, arm raised at 3 ns, ref at 125 MHz with 100 ps edges
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 1k
varm arm_s 0 pwl(0 0 3n 0 3.1n {vdd})
rarm arm_s arm 1k
vref ref_s 0 pulse(0 {vdd} {tref0} 100p 100p 3.9n 8n)
rref ref_s ref 100
cref ref 0 10f

* ------------------------------------------------------------------------------
* Divider and converters
* ------------------------------------------------------------------------------

xdiv vc_div 0 rst ib_cml ck_p ck_n i_p i_n q_p q_n cml_div2

xc0   vc_0   0 ib_buf i_p i_n clk_0   cml2cmos
xc90  vc_90  0 ib_buf q_p q_n clk_90  cml2cmos
xc180 vc_180 0 ib_buf i_n i_p clk_180 cml2cmos
xc270 vc_270 0 ib_buf q_n q_p clk_270 cml2cmos
xcfb  vc_fb  0 ib_buf i_p i_n fbclk   cml2cmos
xcdm  vc_dm  0 ib_buf q_p q_n dmclk   cml2cmos

* phase loads, clkbuf_16 input plus 100 fF of wire
xb0   clk_0   0 0 vbuf vbuf bo_0   sky130_fd_sc_hd__clkbuf_16
xb90  clk_90  0 0 vbuf vbuf bo_90  sky130_fd_sc_hd__clkbuf_16
xb180 clk_180 0 0 vbuf vbuf bo_180 sky130_fd_sc_hd__clkbuf_16
xb270 clk_270 0 0 vbuf vbuf bo_270 sky130_fd_sc_hd__clkbuf_16
cw0   clk_0   0 100f
cw90  clk_90  0 100f
cw180 clk_180 0 100f
cw270 clk_270 0 100f
cbo0   bo_0   0 20f
cbo90  bo_90  0 20f
cbo180 bo_180 0 20f
cbo270 bo_270 0 20f

* feedback converter into the divide-by-16, dummy loaded alike
cwfb  fbclk 0 20f
cwdm  dmclk 0 100f

* ------------------------------------------------------------------------------
* Divide-by-16
* ------------------------------------------------------------------------------

xtspc vc_ts 0 fbclk ref arm 0 fb run hold_lpf tspc_div16

* detector input, two gates and 20 fF of wire
cfb  fb 0 25f

.tran 5p 23n 0 5p

.control
run

* ------------------------------------------------------------------------------
* Input period and output edges
* ------------------------------------------------------------------------------

meas tran tck1 when v(ck_p)=v(ck_n) rise=1 td=10n
meas tran tck2 when v(ck_p)=v(ck_n) rise=33 td=10n
let tin = (tck2 - tck1)/32

meas tran t0   when v(clk_0)=v(vhalf)   rise=1 td=10n
let w = t0 + 10p
meas tran t0b  when v(clk_0)=v(vhalf)   rise=1 td=$&w
meas tran t90  when v(clk_90)=v(vhalf)  rise=1 td=$&t0
meas tran t180 when v(clk_180)=v(vhalf) rise=1 td=$&t90
meas tran t270 when v(clk_270)=v(vhalf) rise=1 td=$&t180
meas tran t360 when v(clk_0)=v(vhalf)   rise=1 td=$&t270
let per = t0b - t0

* ------------------------------------------------------------------------------
* Quadrature spacing
* ------------------------------------------------------------------------------

let e1 = 360*(t90-t0)/per - 90
let e2 = 360*(t180-t90)/per - 90
let e3 = 360*(t270-t180)/per - 90
let e4 = 360*(t360-t270)/per - 90
let quad_error_deg = abs(e1)
if abs(e2) > quad_error_deg
  let quad_error_deg = abs(e2)
end
if abs(e3) > quad_error_deg
  let quad_error_deg = abs(e3)
end
if abs(e4) > quad_error_deg
  let quad_error_deg = abs(e4)
end

* ------------------------------------------------------------------------------
* Duty
* ------------------------------------------------------------------------------

meas tran f0   when v(clk_0)=v(vhalf)   fall=1 td=$&t0
meas tran f90  when v(clk_90)=v(vhalf)  fall=1 td=$&t90
meas tran f180 when v(clk_180)=v(vhalf) fall=1 td=$&t180
meas tran f270 when v(clk_270)=v(vhalf) fall=1 td=$&t270
meas tran tfbc when v(fbclk)=v(vhalf)   rise=1 td=$&t0
meas tran ffbc when v(fbclk)=v(vhalf)   fall=1 td=$&tfbc
let duty_0   = 100*(f0-t0)/per
let duty_90  = 100*(f90-t90)/per
let duty_180 = 100*(f180-t180)/per
let duty_270 = 100*(f270-t270)/per
let duty_fb  = 100*(ffbc-tfbc)/per

* ------------------------------------------------------------------------------
* Delay from the drain crossing to each output
* ------------------------------------------------------------------------------

* The latch edge marks which input edge launched an output. The launching
* drain crossing is the one inside the 250 ps before the latch edge.
meas tran ti  when v(i_p)=v(i_n) rise=1 td=10n
meas tran tib when v(i_p)=v(i_n) fall=1 td=10n
meas tran tq  when v(q_p)=v(q_n) rise=1 td=10n
meas tran tqb when v(q_p)=v(q_n) fall=1 td=10n
let w = ti - 250p
meas tran ck_i   when v(ck_p)=v(ck_n) rise=1 td=$&w
let w = tib - 250p
meas tran ck_ib  when v(ck_p)=v(ck_n) rise=1 td=$&w
let w = tq - 250p
meas tran ck_q   when v(ck_p)=v(ck_n) fall=1 td=$&w
let w = tqb - 250p
meas tran ck_qb  when v(ck_p)=v(ck_n) fall=1 td=$&w
meas tran d0   when v(clk_0)=v(vhalf)   rise=1 td=$&ti
meas tran d180 when v(clk_180)=v(vhalf) rise=1 td=$&tib
meas tran d90  when v(clk_90)=v(vhalf)  rise=1 td=$&tq
meas tran d270 when v(clk_270)=v(vhalf) rise=1 td=$&tqb
meas tran dfb  when v(fbclk)=v(vhalf)   rise=1 td=$&ti
let delay_0_ps   = 1e12*(d0-ck_i)
let delay_90_ps  = 1e12*(d90-ck_q)
let delay_180_ps = 1e12*(d180-ck_ib)
let delay_270_ps = 1e12*(d270-ck_qb)
let delay_fb_ps  = 1e12*(dfb-ck_i)

* ------------------------------------------------------------------------------
* Division and release offset
* ------------------------------------------------------------------------------

meas tran tref when v(ref)=v(vrefh) rise=1 td=3.1n
meas tran fb1  when v(fb)=v(vhalf) rise=1 td=$&tref
let w = fb1 + 1n
meas tran fb2  when v(fb)=v(vhalf) rise=1 td=$&w
let division = (fb2 - fb1)/tin
let release_offset_ns = 1e9*(fb1 - tref - 8n)

* ------------------------------------------------------------------------------
* Power over one feedback period
* ------------------------------------------------------------------------------

meas tran idiv avg i(vm_div) from=$&fb1 to=$&fb2
meas tran i0   avg i(vm_0)   from=$&fb1 to=$&fb2
meas tran i90  avg i(vm_90)  from=$&fb1 to=$&fb2
meas tran i180 avg i(vm_180) from=$&fb1 to=$&fb2
meas tran i270 avg i(vm_270) from=$&fb1 to=$&fb2
meas tran ifb  avg i(vm_fb)  from=$&fb1 to=$&fb2
meas tran idm  avg i(vm_dm)  from=$&fb1 to=$&fb2
meas tran its  avg i(vm_ts)  from=$&fb1 to=$&fb2
meas tran vdda avg v(vdd)     from=$&fb1 to=$&fb2
meas tran vclka avg v(vdd_clk) from=$&fb1 to=$&fb2

* Every block here draws its current from vdd through the rail's followers,
* so each is charged at vdd, the rail's drop included.
let vdd_clk_v        = vclka
let div_power_mw     = 1e3*vdda*idiv
let conv0_power_mw   = 1e3*vdda*i0
let conv90_power_mw  = 1e3*vdda*i90
let conv180_power_mw = 1e3*vdda*i180
let conv270_power_mw = 1e3*vdda*i270
let convfb_power_mw  = 1e3*vdda*ifb
let convdm_power_mw  = 1e3*vdda*idm
let conv_power_mw    = conv0_power_mw + conv90_power_mw + conv180_power_mw + conv270_power_mw + convfb_power_mw + convdm_power_mw
let tspc_power_mw    = 1e3*vdda*its

* ------------------------------------------------------------------------------
* Largest terminal-pair voltage in the divider
* ------------------------------------------------------------------------------

set pairs = ( )
set pairs = ( $pairs v(i_n) v(i_p) v(ib_cml) v(q_n) v(q_p) )
set pairs = ( $pairs v(rst) v(xdiv.ckg_n) v(xdiv.ckg_p) v(xdiv.pb) v(xdiv.sr_i) )
set pairs = ( $pairs v(xdiv.sr_q) v(xdiv.st_i) v(xdiv.st_q) v(xdiv.tl_i) v(xdiv.tl_q) )
set pairs = ( $pairs v(xdiv.vtr) v(i_n)-v(i_p) v(i_n)-v(q_n) v(i_n)-v(q_p) v(i_n)-v(rst) )
set pairs = ( $pairs v(i_n)-v(xdiv.sr_i) v(i_n)-v(xdiv.st_i) v(i_n)-v(xdiv.st_q) v(i_p)-v(q_n) v(i_p)-v(q_p) )
set pairs = ( $pairs v(i_p)-v(xdiv.sr_i) v(i_p)-v(xdiv.st_i) v(i_p)-v(xdiv.st_q) v(ib_cml)-v(xdiv.pb) v(ib_cml)-v(xdiv.tl_i) )
set pairs = ( $pairs v(ib_cml)-v(xdiv.tl_q) v(q_n)-v(q_p) v(q_n)-v(rst) v(q_n)-v(xdiv.sr_q) v(q_n)-v(xdiv.st_i) )
set pairs = ( $pairs v(q_n)-v(xdiv.st_q) v(q_p)-v(xdiv.sr_q) v(q_p)-v(xdiv.st_i) v(q_p)-v(xdiv.st_q) v(vdd_clk)-v(xdiv.pb) )
set pairs = ( $pairs v(vdd_clk)-v(xdiv.vbck) v(xdiv.ckg_n)-v(xdiv.sr_i) v(xdiv.ckg_n)-v(xdiv.st_q) v(xdiv.ckg_n)-v(xdiv.tl_i) v(xdiv.ckg_n)-v(xdiv.tl_q) )
set pairs = ( $pairs v(xdiv.ckg_p)-v(xdiv.sr_q) v(xdiv.ckg_p)-v(xdiv.st_i) v(xdiv.ckg_p)-v(xdiv.tl_i) v(xdiv.ckg_p)-v(xdiv.tl_q) v(xdiv.pb)-v(xdiv.vbck) )
set pairs = ( $pairs v(xdiv.sr_i)-v(xdiv.tl_i) v(xdiv.sr_q)-v(xdiv.tl_q) v(xdiv.st_i)-v(xdiv.tl_i) v(xdiv.st_q)-v(xdiv.tl_q) )
let stress = 0
foreach p $pairs
  let s = vecmax(abs($p))
  if s > stress
    let stress = s
  end
end
let div_stress_v = stress
let div_stress_margin_v = 1.98 - stress

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

print division quad_error_deg e1 e2 e3 e4
print duty_0 duty_90 duty_180 duty_270 duty_fb
print delay_0_ps delay_90_ps delay_180_ps delay_270_ps delay_fb_ps
print release_offset_ns
print vdd_clk_v div_power_mw conv_power_mw conv0_power_mw convfb_power_mw tspc_power_mw
print div_stress_v div_stress_margin_v
.endc
.end
