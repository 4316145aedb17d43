bias_ac : operating point, vref impedance and supply rejection of bias
* ------------------------------------------------------------------------------
* bias_ac.sp : bias DC values, vref impedance, supply rejection
* ------------------------------------------------------------------------------

* supply and enable
Vsup vdd 0 dc {vdd} ac 0
Ven  en  0 dc {vdd}

XDUT vdd 0 en ib_cp ib_cml ib_buf ib_vco vref vmid vgate bias

* receiving diodes, as in the pump, converters and oscillator
Vmcp  ib_cp  dcp  0
XDcp  dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmbuf ib_buf dbuf 0
* six converter diodes share ib_buf
XDbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.06 pd=25.38 ps=29.44
Vmvco ib_vco dvco 0
XDvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ib_cml is held by a source and stepped over the output range
Vcml ib_cml 0 dc 0.75

* test current into vref, DC for the load step and AC for the impedance
Iinj 0 vref dc 0 ac 0

.control
* Each analysis opens a new plot, so results are carried in variables.

* operating point
op
let idd_ma    = -i(vsup)*1e3
let ib_cp_ua  = i(vmcp)*1e6
let ib_buf_ua = i(vmbuf)*1e6/6
let ib_vco_ua = i(vmvco)*1e6
let ib_cml_ua = i(vcml)*1e6
let vref_v    = v(vref)
let vmid_v    = v(vmid)
let vgate_v   = v(vgate)
let vdiode_cp = v(dcp)
echo "vref = $&vref_v"
echo "vmid = $&vmid_v"
echo "vgate = $&vgate_v"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "vdiode_cp = $&vdiode_cp"
echo "idd_ma = $&idd_ma"
set s_vref = $&vref_v
set s_icml = $&ib_cml_ua

* mirror output from 0.5 V to 1.0 V
alter vcml dc = 0.5
op
let ib_cml_05 = i(vcml)*1e6
set s_i05 = $&ib_cml_05
alter vcml dc = 1.0
op
let ib_cml_10 = i(vcml)*1e6
let ib_compliance_pct = 100*abs($s_i05 - ib_cml_10)/$s_icml
echo "ib_cml_05_ua = $s_i05"
echo "ib_cml_10_ua = $&ib_cml_10"
echo "ib_compliance_pct = $&ib_compliance_pct"
alter vcml dc = 0.75

* vref against 30 uA either way from the filter resistor
alter iinj dc = 30u
op
let dv_src = 1e3*abs(v(vref) - $s_vref)
set s_dvsrc = $&dv_src
alter iinj dc = -30u
op
let dv_snk = 1e3*abs(v(vref) - $s_vref)
echo "vref_load_src_mv = $s_dvsrc"
echo "vref_load_snk_mv = $&dv_snk"
alter iinj dc = 0

* vref impedance, 1 A injected
alter iinj acmag = 1
ac lin 1 1meg 1meg
let z1 = mag(v(vref))
echo "zref_1meg_ohm = $&z1"
ac lin 1 25meg 25meg
let z25 = mag(v(vref))
echo "zref_25meg_ohm = $&z25"
ac dec 20 1k 100meg
let zpk = vecmax(mag(v(vref)))
echo "zref_peak_ohm = $&zpk"
alter iinj acmag = 0

* supply rejection at 20 MHz, 1 V on vdd
alter vsup acmag = 1
ac lin 1 20meg 20meg
let rv = db(mag(v(vref)))
let ri = mag(i(vmcp))*1e6
let rid = db(mag(i(vmcp))*1e6/$s_icml)
echo "psrr_vref_db = $&rv"
echo "psr_ib_cp_ua_per_v = $&ri"
echo "psrr_ib_cp_db = $&rid"
.endc

.end
