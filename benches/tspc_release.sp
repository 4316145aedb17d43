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

.control

* ------------------------------------------------------------------------------
* Release offset over one clk period, then a search of its wrap
* ------------------------------------------------------------------------------

* The offset rises one ps per ps of clk delay and falls by one clk period at
* a single phase, where the sampling flop resolves slowest, so its extremes
* lie on either side of that phase. Twenty phases and the first again one
* period on find the wrap, and seven halvings close in on it. Every vector is made before the first run,
* because a vector made later belongs to that run's plot and is lost at the
* next one.
let offsets = vector(21)
let this = 0
let next = 0
let k = 0
let phase = 0
let offset = 0
let before = -1
let after = 0
let middle = 0
let early = 0
let late = 0
let step = 0
let division_clk = 0
let run_delay_ns = 0
let tspc_power_mw = 0
while k < 21
  let phase = k*25p
  alterparam tclk0 = $&phase
  reset
  if k = 0
    tran 5p 22n 0 5p
  else
    tran 5p 14.5n 0 5p
  end
  meas tran tref when v(ref)=v(vrefh) rise=1 td=3.1n
  meas tran fb1  when v(fb)=v(vhalf) rise=1 td=$&tref
  let offsets[k] = 1e9*(fb1 - tref - 8n)
  let offset = offsets[k]
  if k = 0
    let w = fb1 + 1n
    meas tran fb2  when v(fb)=v(vhalf) rise=1 td=$&w
    meas tran tc1  when v(clk)=v(vhalf) rise=1 td=10n
    meas tran tc2  when v(clk)=v(vhalf) rise=9 td=10n
    meas tran trun when v(run)=v(vhalf) rise=1 td=$&tref
    meas tran its avg i(vm_ts) from=$&fb1 to=$&fb2
    let division_clk = (fb2 - fb1)/((tc2 - tc1)/8)
    let run_delay_ns = 1e9*(trun - tref)
    let tspc_power_mw = 1e3*its*v(vdd_clk)[0]
  end
  print k offset
  let k = k + 1
end

let k = 0
while k < 20
  let this = offsets[k]
  let next = offsets[k+1]
  if next < this - 0.25
    let before = k*25p
    let late = this
    let after = before + 25p
    let early = next
  end
  let k = k + 1
end
if before < 0
  echo "Error: the offset does not wrap once over the clk period"
else
  while step < 7
    let middle = (before + after)/2
    alterparam tclk0 = $&middle
    reset
    tran 5p 14.5n 0 5p
    meas tran tref when v(ref)=v(vrefh) rise=1 td=3.1n
    meas tran fb1  when v(fb)=v(vhalf) rise=1 td=$&tref
    let offset = 1e9*(fb1 - tref - 8n)
    print middle offset
    if offset > late - 0.25
      let before = middle
      let late = offset
    else
      let after = middle
      let early = offset
    end
    let step = step + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let offset_min_ns = early
let offset_max_ns = late
let wrap_bracket_ps = 1e12*(after - before)
print division_clk run_delay_ns offset_min_ns offset_max_ns wrap_bracket_ps tspc_power_mw
.endc
.end
