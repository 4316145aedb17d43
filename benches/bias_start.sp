bias_start : start-up, vmid preset and power-down of bias
* ------------------------------------------------------------------------------
* bias_start.sp : bias start-up ramp, vmid preset, power-down
* ------------------------------------------------------------------------------

.option method=trap

* supply ramps in 1 us, enable follows the supply and drops at 40 us
Vsup vdd 0 pwl(0 0 1u {vdd})
Ven  en  0 pwl(0 0 1u {vdd} 40u {vdd} 40.05u 0)

XDUT vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias

* receiving diodes
Vmcp  ib_cp  dcp  0
XDcp  dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 30 pF integral node, held at 0.5 V, then preset to vmid at 30 us
Vlow nlow 0 0.5
Vpre0 gpre0 0 pwl(0 0 1u {vdd} 30u {vdd} 30.05u 0)
Vpre1 gpre1 0 pwl(0 0 30.05u 0 30.1u {vdd})
XSW0 vint gpre0 nlow 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW1 vint gpre1 vmid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cint vint 0 30p

.control
tran 10n 46u
meas tran ib_cp_a find i(vmcp) at=29u
meas tran vref_v find v(vref) at=29u
meas tran vmid_v    find v(vmid) at=29u
meas tran vgate_v   find v(vgate) at=29u
meas tran idd_a find i(vsup) at=29u
* start-up time: ib_cp within 2 % of its settled value
let ifin = ib_cp_a
let ilow = 0.98*ifin
meas tran t_start when i(vmcp)=ilow cross=1
* vmid preset: vint within 10 mV of vmid
let vtarget = vmid_v - 0.01
meas tran t_cross when v(vint)=vtarget cross=1 from=30u
let t_preset_us = (t_cross - 30.05e-6)*1e6
let t_start_us = t_start*1e6
let ib_cp_on = ib_cp_a*1e6
let idd_on = -idd_a*1e3
meas tran ib_cp_off find i(vmcp) at=45u
meas tran idd_off   find i(vsup) at=45u
let ib_cp_off_na = ib_cp_off*1e9
let idd_off_ua = -idd_off*1e6
echo "ib_cp_ua = $&ib_cp_on"
echo "vref = $&vref_v"
echo "vmid = $&vmid_v"
echo "vgate = $&vgate_v"
echo "idd_ma = $&idd_on"
echo "t_start_us = $&t_start_us"
echo "t_preset_us = $&t_preset_us"
echo "ib_cp_off_na = $&ib_cp_off_na"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
