* ------------------------------------------------------------------------------
* pll_top.sp : PLL top level, every analog block
* ------------------------------------------------------------------------------

.subckt pll_top vdd vss ref en vco_en rst arm hold preset band5 band4 band3 band2 band1 band0
+ clk_0 clk_90 clk_180 clk_270 fb run vp vint

* ==============================================================================
* Bias and filtered rail
* ==============================================================================

xbias   vdd vss en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias
xrail   vdd vss vdd_clk clk_rail

* ==============================================================================
* Detector, pumps and filter
* ==============================================================================

* The pumps stay on en through standby, because their replica amplifier takes
* microseconds to settle. The detector and the filter's hold follow run and
* hold_lpf from the feedback divider, which alone has an edge between the
* release and the first feedback edge.
xpfd    vdd_clk vss run ref fb up up_b dn dn_b pfd
xcp     vdd vss en up up_b dn dn_b ib_cp vp out_i cp
xlpf    vdd vss vp out_i vref vmid hold_lpf preset vp vint lpf

* ==============================================================================
* Oscillator
* ==============================================================================

xvco    vdd vss vco_en band5 band4 band3 band2 band1 band0 vp vint vgate ib_vco d_p d_n g_p g_n ct_g ct_d vco
xtank   d_p d_n g_p g_n ct_d ct_g vss tank

* ==============================================================================
* Quadrature divider and converters
* ==============================================================================

* on the filtered rail, so its output common mode moves with the converters' supply
xdiv    vdd_clk vss rst ib_cml d_p d_n i_p i_n q_p q_n cml_div2
xclk0   vdd_clk vss ib_buf i_p i_n clk_0 cml2cmos
xclk90  vdd_clk vss ib_buf q_p q_n clk_90 cml2cmos
xclk180 vdd_clk vss ib_buf i_n i_p clk_180 cml2cmos
xclk270 vdd_clk vss ib_buf q_n q_p clk_270 cml2cmos
xclkfb  vdd_clk vss ib_buf i_p i_n clk_fb cml2cmos
xclkdum vdd_clk vss ib_buf q_p q_n clk_dummy cml2cmos

* ==============================================================================
* Feedback divider
* ==============================================================================

xtspc   vdd_clk vss clk_fb ref arm hold fb run hold_lpf tspc_div16

* ==============================================================================
* Wire loads
* ==============================================================================

* estimated from the floorplan
cw_ref    ref       vss 20f
cw_fb     fb        vss 20f
cw_run    run       vss 10f
cw_hold   hold_lpf  vss 15f
cw_vp     vp        vss 15f
cw_vint   vint      vss 15f
cw_clkfb  clk_fb    vss 15f
* dummy converter sees the TSPC clock input and its wire
cw_dummy  clk_dummy vss 25f

.ends pll_top
