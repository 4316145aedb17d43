tspc_release : divide-by-16 release offset over the clk phase

* ------------------------------------------------------------------------------
* tspc_release.sp : divide-by-16 release offset bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options and parameters
* ------------------------------------------------------------------------------

.option method=trap
* vdd_clk 20 mV under clk_rail's level at its heaviest load (1.45 V at 1.71 V)
.param vclk   = {0.848*vdd}
.param tclk0  = 0
.param tref0  = 5.1n

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vclk  vdd_clk 0 {vclk}
vm_ts vdd_clk vc_ts 0
rhalf1 vdd_clk vhalf 1meg
rhalf2 vhalf   0     1meg
rref1  vdd     vrefh 1meg
rref2  vrefh   0     1meg
vdd   vdd 0 {vdd}

* 2.0 GHz clock with 50 ps edges through 200 ohm, a converter stand-in
vck  ck_s 0 pulse(0 {vclk} {tclk0} 50p 50p 200p 500p)
rck  ck_s clk 200

* arm raised at 3 ns, ref at 125 MHz with 100 ps edges
varm arm_s 0 pwl(0 0 3n 0 3.1n {vdd})
rarm arm_s arm 1k
vref ref_s 0 pulse(0 {vdd} {tref0} 100p 100p 3.9n 8n)
rref ref_s ref 100
cref ref 0 10f

xtspc vc_ts 0 clk ref arm 0 fb run hold_lpf tspc_div16

* detector input, two gates and 20 fF of wire; detector enable and filter hold
cfb   fb       0 25f
crun  run      0 15f
chold hold_lpf 0 30f

.tran 5p 22n 0 5p

.control

* ------------------------------------------------------------------------------
* Release offset at ten clk phases across one clk period
* ------------------------------------------------------------------------------

let offsets = vector(10)
let k = 0
while k < 10
  let phase = k*50p
  alterparam tclk0 = $&phase
  reset
  run
  meas tran tref when v(ref)=v(vrefh) rise=1 td=3.1n
  meas tran fb1  when v(fb)=v(vhalf) rise=1 td=$&tref
  let w = fb1 + 1n
  meas tran fb2  when v(fb)=v(vhalf) rise=1 td=$&w
  meas tran tc1  when v(clk)=v(vhalf) rise=1 td=10n
  meas tran tc2  when v(clk)=v(vhalf) rise=9 td=10n
  meas tran trun when v(run)=v(vhalf) rise=1 td=$&tref
  let division_clk = (fb2 - fb1)/((tc2 - tc1)/8)
  let offsets[k] = 1e9*(fb1 - tref - 8n)
  let run_delay_ns = 1e9*(trun - tref)
  print k division_clk offsets[k] run_delay_ns
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

meas tran its avg i(vm_ts) from=$&fb1 to=$&fb2
let tspc_power_mw = 1e3*its*v(vdd_clk)[0]
let offset_min_ns = vecmin(offsets)
let offset_max_ns = vecmax(offsets)
print division_clk offset_min_ns offset_max_ns tspc_power_mw
.endc
.end
