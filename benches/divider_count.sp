divider_count : divide-by-16 count over 100 ns on the clock path and clk_rail

* ------------------------------------------------------------------------------
* divider_count.sp : divide-by-16 count and its vdd_clk limit
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options and parameters
* ------------------------------------------------------------------------------

.option method=trap
* only what the measures read: every vector kept took 8 % more CPU
.save v(ck_p) v(ck_n) v(fb) v(vhalf) v(vdd_clk) v(vdd) v(search)
.param tref0      = 5.1n
.param railsearch = 0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies, bias and rail
* ------------------------------------------------------------------------------

vdd     vdd     0 {vdd}
vsearch search  0 {railsearch}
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

* ------------------------------------------------------------------------------
* Oscillator drains
* ------------------------------------------------------------------------------

* 4.000 GHz, 1.4 V plus and minus 0.8 V a side through 100 ohm, the drain
* swing of the loop at ss and 125 C
vsp src_p 0 sin(1.4 0.8 4e9 0 0 0)
vsn src_n 0 sin(1.4 0.8 4e9 0 0 180)
rsp src_p ck_p 100
rsn src_n ck_n 100

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

* rst released at 1 ns, arm raised at 3 ns, ref at 125 MHz through a clkbuf_4
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 1k
varm arm_s 0 pwl(0 0 3n 0 3.1n {vdd})
rarm arm_s arm 1k
vref ref_s 0 pulse(0 {vdd} {tref0} 50p 50p 3.95n 8n)
rref ref_s ref_in 200
xrb  ref_in 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
cref ref 0 10f

* ------------------------------------------------------------------------------
* Divider and converters
* ------------------------------------------------------------------------------

xdiv vdd_clk 0 rst ib_cml ck_p ck_n i_p i_n q_p q_n cml_div2

xc0   vdd_clk 0 ib_buf i_p i_n clk_0   cml2cmos
xc90  vdd_clk 0 ib_buf q_p q_n clk_90  cml2cmos
xc180 vdd_clk 0 ib_buf i_n i_p clk_180 cml2cmos
xc270 vdd_clk 0 ib_buf q_n q_p clk_270 cml2cmos
xcfb  vdd_clk 0 ib_buf i_p i_n fbclk   cml2cmos
xcdm  vdd_clk 0 ib_buf q_p q_n dmclk   cml2cmos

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
cwfb  fbclk 0 20f
cwdm  dmclk 0 100f

* ------------------------------------------------------------------------------
* Divide-by-16
* ------------------------------------------------------------------------------

xtspc vdd_clk 0 fbclk ref arm 0 fb run hold_lpf tspc_div16

* detector input, two gates and 20 fF of wire; detector enable and filter hold
cfb   fb       0 25f
crun  run      0 15f
chold hold_lpf 0 30f

.control

* ------------------------------------------------------------------------------
* Count at the corner's supply
* ------------------------------------------------------------------------------

* 10 ps steps give the 2 GHz clock 50 steps a cycle, and put every divider
* edge within 1 ps of a run at 5 ps. Fourteen fb edges from 12 ns span
* thirteen fb cycles, 104 ns at 32, and each cycle is counted on its own, so
* that a single odd count shows.
let vlow = 0
let vhigh = 0
let vtry = 0
let vclk_limit = 0
let step = 0
let passed = 0
let count = 0
let tin = 0
let vdd_clk_v = 0
tran 10p 130n 0 10p

let vnom = v(vdd)[0]
let rail_search = v(search)[0]
meas tran tck1 when v(ck_p)=v(ck_n) rise=1 td=12n
meas tran tck2 when v(ck_p)=v(ck_n) rise=41 td=12n
let tin = (tck2 - tck1)/40
let worst = 32
let k = 1
meas tran tlast when v(fb)=v(vhalf) rise=1 td=12n
while k < 14
  let k = k + 1
  meas tran tnext when v(fb)=v(vhalf) rise=$&k td=12n
  let count = (tnext - tlast)/tin
  if abs(count - 32) > abs(worst - 32)
    let worst = count
  end
  let tlast = tnext
end
meas tran tfirst when v(fb)=v(vhalf) rise=1 td=12n
meas tran vclk avg v(vdd_clk) from=12n to=130n
let cycles_per_fb = floor(worst + 0.5)
let span_ns = 1e9*(tlast - tfirst)
let vdd_clk_v = vclk
echo "cycles_per_fb = $&cycles_per_fb"
echo "span_ns = $&span_ns"
echo "vdd_clk_v = $&vdd_clk_v"

* ------------------------------------------------------------------------------
* Lowest vdd_clk that still counts 16, where the row asks for it
* ------------------------------------------------------------------------------

* vdd is lowered with the real rail and bias, so vdd_clk keeps its own
* load and ripple. Five halvings between 1.45 V and the corner's vdd place
* the limit within 8 mV of vdd. Each try counts the first two fb cycles
* after release, which miscount as the long runs do. On a low rail the
* release can take the next ref edge, so a try lasts 37 ns.
if rail_search > 0.5
  let vlow = 1.45
  let vhigh = vnom
  let vclk_limit = vdd_clk_v
  let step = 0
  while step < 5
    let step = step + 1
    let vtry = (vlow + vhigh)/2
    alter vdd dc = $&vtry
    tran 10p 37n 0 10p
    let sfb1 = 0
    let sfb2 = 0
    let sfb3 = 0
    meas tran sfb1 when v(fb)=v(vhalf) rise=1 td=12n
    meas tran sfb2 when v(fb)=v(vhalf) rise=2 td=12n
    meas tran sfb3 when v(fb)=v(vhalf) rise=3 td=12n
    meas tran svclk avg v(vdd_clk) from=12n to=37n
    let passed = 0
    if sfb3 > sfb2
      if sfb2 > sfb1
        if abs((sfb2 - sfb1)/tin - 32) < 0.5
          if abs((sfb3 - sfb2)/tin - 32) < 0.5
            let passed = 1
          end
        end
      end
    end
    if passed > 0.5
      let vhigh = vtry
      let vclk_limit = svclk
    else
      let vlow = vtry
    end
  end
  let vdd_clk_limit_v = vclk_limit
  let vdd_clk_margin_v = vdd_clk_v - vclk_limit
  echo "vdd_clk_limit_v = $&vdd_clk_limit_v"
  echo "vdd_clk_margin_v = $&vdd_clk_margin_v"
end
.endc
.end
