bias_ramp : bias state after a supply ramp, fast and slow
* ------------------------------------------------------------------------------
* bias_ramp.sp : bias start-up from a supply ramp
* ------------------------------------------------------------------------------

.option method=trap
.param ramp = 1u

* supply and enable through the package and pad resistance
Vramp vsrc 0 pwl(0 0 {ramp} {vdd})
Rsrc  vsrc vdd 2
Cdec  vdd  0   2n
Ven   nen  0 pwl(0 0 {ramp} {vdd})
Ren   nen  en  1k

XDUT vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias

* receiving diodes of the pump, divider, converters and oscillator
Vmcp  ib_cp  dcp  0
XDcp  dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.06 pd=25.38 ps=29.44
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter resistor to vp and the vp bypass
XRf   vref vp 0 sky130_fd_pr__res_high_po w=1.41 l=70.3
Cvp   vp   0  0.6p

.control
* The same sample is ramped in 1 us and in 50 us, and each settled value is
* printed under the same name so that both are judged.
foreach rise 1u 50u
  alterparam ramp=$rise
  reset
  tran 10n 80u 0 20n
  meas tran vref_v avg v(vref) from=75u to=80u
  meas tran ib_cp_a avg i(vmcp) from=75u to=80u
  meas tran vdd_end find v(vdd) at=80u
  let level = 0.9*vdd_end
  meas tran t_supply when v(vdd)=$&level cross=1
  let ib_core_ua = ib_cp_a*1e6
  let supply_us = t_supply*1e6
  echo "supply_90_us = $&supply_us"
  echo "vref = $&vref_v"
  echo "ib_cp_ua = $&ib_core_ua"
end
.endc

.end
