ripple_paths : 20 MHz supply ripple through vref, vp and the CML divider
* ------------------------------------------------------------------------------
* ripple_paths.sp : supply ripple through vref and the CML divider
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options and parameters
* ------------------------------------------------------------------------------

.option method=trap
.param famp   = 1.5
.param ripple = 15m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* 30 mV pp at 20 MHz on the rail
vsup  vdd_dc 0      dc {vdd}
vrip  vdd    vdd_dc sin(0 {ripple} 20e6 0 0 0)
vbuf  vbuf   0      {vdd}

* ------------------------------------------------------------------------------
* Bias, rail and filter
* ------------------------------------------------------------------------------

* enable tied to the rippled rail
xbias vdd 0 vdd ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias
xrail vdd 0 vdd_clk clk_rail

* pump output tied to vp, hold and preset low
xlpf  vdd 0 vp out_i vref vmid 0 0 vp vint lpf

* receiving diodes of the pump and oscillator
xdcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Oscillator drains
* ------------------------------------------------------------------------------

* drain-like drive, 1.5 V a side through 100 ohm around the rippled vdd,
* which the tank's centre tap passes at 20 MHz
vsp src_p vdd sin(0 {famp} 4e9 0 0 0)
vsn src_n vdd sin(0 {famp} 4e9 0 0 180)
rsp src_p ck_p 100
rsn src_n ck_n 100

* reset released at 1 ns
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 1k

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

* feedback converter wire only, the divide-by-16 is not in this bench
cwfb  fbclk 0 20f

* dummy loaded as a phase
cwdm  dmclk 0 100f

.tran 5p 162n 0 5p

.control

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------

* Two whole ripple periods after 60 ns of settling, 200 output edges. Whole
* periods make the sums below reject the DC level and the clock harmonics.
set settle = 60n
set stop   = 160n
set edges  = 200
set omega  = 1.2566370614e8

save v(vdd) v(vdd_clk) v(vp) v(vref) v(ck_p) v(ck_n) v(i_p) v(i_n) v(clk_0)

* the second pass repeats the run with the ripple source at zero
foreach rippled 1 0

  if $rippled = 0
    alter @vrip[sin] = [ 0 0 20e6 0 0 0 ]
  end
  run

* ------------------------------------------------------------------------------
* 20 MHz content of the bias and rail nodes
* ------------------------------------------------------------------------------

* The 20 MHz component is read by projection, because vdd_clk also carries
* the converters' 2 GHz load ripple, and max minus min would report that.
  let vcommon    = (v(i_p) + v(i_n))/2
  let sine_ref   = v(vref)*sin($omega*time)
  let cosine_ref = v(vref)*cos($omega*time)
  let sine_vp    = v(vp)*sin($omega*time)
  let cosine_vp  = v(vp)*cos($omega*time)
  let sine_clk   = v(vdd_clk)*sin($omega*time)
  let cosine_clk = v(vdd_clk)*cos($omega*time)
  let sine_cm    = vcommon*sin($omega*time)
  let cosine_cm  = vcommon*cos($omega*time)
  let sine_vdd   = v(vdd)*sin($omega*time)
  let cosine_vdd = v(vdd)*cos($omega*time)
  foreach signal ref vp clk cm vdd
    let insine = -1e9
    let incosine = -1e9
    meas tran insine integ sine_$signal from=$settle to=$stop > /dev/null
    meas tran incosine integ cosine_$signal from=$settle to=$stop > /dev/null
    if insine < -1e8 or incosine < -1e8
      echo "error: projection of $signal failed"
    end
    let pp_$signal = 4e3*sqrt(insine^2 + incosine^2)/($stop - $settle)
  end

  let high = -1
  let low = -1
  meas tran high max v(vp) from=$settle to=$stop > /dev/null
  meas tran low min v(vp) from=$settle to=$stop > /dev/null
  let raw_vp = 1e3*(high - low)
  meas tran high max v(vref) from=$settle to=$stop > /dev/null
  meas tran low min v(vref) from=$settle to=$stop > /dev/null
  let raw_ref = 1e3*(high - low)

  meas tran vclk_mean avg v(vdd_clk) from=$settle to=$stop > /dev/null
  let threshold = vclk_mean/2

* ------------------------------------------------------------------------------
* Delay from the drain crossing to clk_0
* ------------------------------------------------------------------------------

* Each rising I crossing marks a launch, and the launching drain crossing is
* the one inside the 250 ps before it. Every measure starts from -1 and is
* checked, because a failed meas keeps its old result.
  let start        = $settle
  let k            = 0
  let failed       = 0
  let delay_max    = -1e6
  let delay_min    = 1e6
  let div_max      = -1e6
  let div_min      = 1e6
  let sine_sum     = 0
  let cosine_sum   = 0
  let delay_sine   = 0
  let delay_cosine = 0
  let div_sine     = 0
  let div_cosine   = 0
  let delay_sum    = 0
  let div_sum      = 0
  while k < $edges
    let tlatch = -1
    let tdrain = -1
    let tclk = -1
    meas tran tlatch when v(i_p)=v(i_n) rise=1 td=$&start > /dev/null
    let window = tlatch - 250p
    meas tran tdrain when v(ck_p)=v(ck_n) rise=1 td=$&window > /dev/null
    meas tran tclk when v(clk_0)=$&threshold rise=1 td=$&tlatch > /dev/null
    if tlatch < 0 or tdrain < 0 or tclk < 0
      let failed = failed + 1
      break
    end
    let delay = 1e12*(tclk - tdrain)
    let divdelay = 1e12*(tlatch - tdrain)
    if delay > delay_max
      let delay_max = delay
    end
    if delay < delay_min
      let delay_min = delay
    end
    if divdelay > div_max
      let div_max = divdelay
    end
    if divdelay < div_min
      let div_min = divdelay
    end
    let delay_sum = delay_sum + delay
    let div_sum = div_sum + divdelay
    let sine_sum = sine_sum + sin($omega*tdrain)
    let cosine_sum = cosine_sum + cos($omega*tdrain)
    let delay_sine = delay_sine + delay*sin($omega*tdrain)
    let delay_cosine = delay_cosine + delay*cos($omega*tdrain)
    let div_sine = div_sine + divdelay*sin($omega*tdrain)
    let div_cosine = div_cosine + divdelay*cos($omega*tdrain)
    let start = tlatch + 100p
    let k = k + 1
  end
  let delay_mean = delay_sum/k

* delay pp over the edges, and twice the amplitude of its 20 MHz part with
* the edge mean removed
  let delay_pp = delay_max - delay_min
  let delay_sine = delay_sine - delay_mean*sine_sum
  let delay_cosine = delay_cosine - delay_mean*cosine_sum
  let div_sine = div_sine - div_sum*sine_sum/k
  let div_cosine = div_cosine - div_sum*cosine_sum/k
  let delay_fit = 4*sqrt(delay_sine^2 + delay_cosine^2)/k
  let div_pp = div_max - div_min
  let div_fit = 4*sqrt(div_sine^2 + div_cosine^2)/k

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

  if $rippled = 1
    echo "vdd_ripple_mv = $&pp_vdd"
    echo "vp_ripple_mv = $&pp_vp"
    echo "vref_ripple_mv = $&pp_ref"
    echo "vdd_clk_ripple_mv = $&pp_clk"
    echo "div_cm_ripple_mv = $&pp_cm"
    echo "vp_raw_pp_mv = $&raw_vp"
    echo "vref_raw_pp_mv = $&raw_ref"
    echo "delay_mean_ps = $&delay_mean"
    echo "delay_pp_ps = $&delay_pp"
    echo "delay_20meg_pp_ps = $&delay_fit"
    echo "div_delay_pp_ps = $&div_pp"
    echo "div_delay_20meg_pp_ps = $&div_fit"
    echo "delay_edges = $&k"
    set pp_ripple = $&delay_pp
  else
    echo "vp_quiet_mv = $&pp_vp"
    echo "vdd_clk_quiet_mv = $&pp_clk"
    echo "delay_pp_quiet_ps = $&delay_pp"
    echo "delay_20meg_pp_quiet_ps = $&delay_fit"
    echo "div_delay_pp_quiet_ps = $&div_pp"
    echo "delay_edges_quiet = $&k"
    let share = $pp_ripple - delay_pp
    echo "delay_pp_ripple_share_ps = $&share"
  end
  if failed > 0
    echo "error: edge search stopped early, ripple flag $rippled"
  end

end
.endc

.end
