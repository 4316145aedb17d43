* ------------------------------------------------------------------------------
* cml2cmos.sp : CML to rail-to-rail CMOS clock converter
* ------------------------------------------------------------------------------

.subckt cml2cmos vdd_clk vss ib_buf in_p in_n out

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* input diode, unit for the tail mirror
xmin     ib_buf ib_buf vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail 500 uA, 10:1 from ib_buf
xmtl     tl     ib_buf vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=10 ad=3.19 as=3.19 pd=25.19 ps=25.19

* ------------------------------------------------------------------------------
* CML gain stage
* ------------------------------------------------------------------------------

* The input common mode sits about 0.25 V under vdd_clk, so the pair still
* limits in triode at the peaks. That is harmless for a limiting stage, but
* the delay then follows the input common mode, so the divider must share
* vdd_clk rather than the raw rail.
xmi_p    x_n    in_p   tl     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmi_n    x_p    in_n   tl     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xrl_p vdd_clk x_p vss sky130_fd_pr__res_high_po w=1 l=4.0
xrl_n vdd_clk x_n vss sky130_fd_pr__res_high_po w=1 l=4.0

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* The first inverter is AC coupled and self-biased through rf at its own
* trip point, which holds the duty near 50 % over corners. A single driver
* stage could not reach the rails at 2 GHz from the CML swing, so the
* output takes two CMOS stages.
*
* Both inverters are low-threshold. At ss and -40 C the regular-threshold
* pair needs about 1.65 V to switch at 2 GHz, above what vdd_clk gives at
* 1.71 V. The PMOS sit at l=0.35, the kit's shortest for that device. The
* first stage is made strong against the driver's gate load, so that z
* swings widely and the duty depends little on where the driver trips.
xcac  x_p  y   sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
xrf   z    y   vss sky130_fd_pr__res_high_po w=0.35 l=40
xmzn     z      y      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmzp     z      y      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=6 ad=3.045 as=3.045 pd=23.03 ps=23.03

* driver, clkbuf_16 input plus 100 fF of wire
xmon     out    z      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xmop     out    z      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8_lvt w=33 l=0.35 nf=6 ad=5.583 as=5.583 pd=40.53 ps=40.53

* balance, the unused side carries the first inverter's input load
xcd   x_n  vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.ends cml2cmos
