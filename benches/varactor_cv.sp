varactor_cv : C-V curve of the oscillator's varactor finger at 4 GHz
* ------------------------------------------------------------------------------
* varactor_cv.sp : varactor C-V curve and its midpoint
* ------------------------------------------------------------------------------

* One vp-group varactor as placed in vco, with its coupling MIM, bias
* resistor and well diode. The well (c1) sits at the centre of the tuning
* window and the coupled side (c0) is stepped through the bias resistor.

* ------------------------------------------------------------------------------
* Outside world
* ------------------------------------------------------------------------------
vc1    c1     0    0.90
vc0    bias   0    0.20
vdrive g      0    dc 0 ac 1

* ------------------------------------------------------------------------------
* Varactor as placed
* ------------------------------------------------------------------------------
xcc    g      c0                 sky130_fd_pr__cap_mim_m3_1    w=19   l=19
xvar   c0     c1     0           sky130_fd_pr__cap_var_lvt     w=1    l=0.25 vm=144
xrb    c0     bias   0           sky130_fd_pr__res_xhigh_po    w=0.35 l=35
xwell  0      c1                 sky130_fd_pr__model__parasitic__diode_pd2nw area=219 perim=59.2

.control
op
set sweep = $curplot
let vwell   = v(c1)
let fingers = 144
let vlow    = -0.70
let vstep   = 0.01
let points  = 181
let vdiff   = vector(points)
let cfinger = vector(points)
let k = 0

* ------------------------------------------------------------------------------
* Sweep of V(c0) - V(c1)
* ------------------------------------------------------------------------------
while k < points
  let vd = vlow + vstep * k
  let vbias = vwell + vd
  alter vc0 dc = $&vbias
  ac lin 1 4g 4g
  let zvar = v(c0) / i(vc1)
  let cnow = -1 / (2 * pi * 4e9 * imag(zvar))
  set cgroup = $&cnow
  setplot $sweep
  let vdiff[k] = vd
  let cfinger[k] = $cgroup / fingers
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Midpoint and steepest point
* ------------------------------------------------------------------------------
let clow  = cfinger[0]
let chigh = cfinger[points - 1]
let chalf = (clow + chigh) / 2
let found = 0
let slope = 0
let k = 1
while k < points
  let rise = (cfinger[k] - cfinger[k - 1]) / vstep
  if rise > slope
    let slope = rise
    let vsteep = (vdiff[k] + vdiff[k - 1]) / 2
  end
  if found = 0
    if cfinger[k] >= chalf
      let vmid = vdiff[k - 1] + (chalf - cfinger[k - 1]) * vstep / (cfinger[k] - cfinger[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end

* A curve that never reaches its half-way value leaves vmid unset, and the
* echo below then stops the run with an error.
if chigh <= clow
  unlet vmid
end

let cmin_ff = clow * 1e15
let cmax_ff = chigh * 1e15
let slope_ff_per_v = slope * 1e15
echo "v_mid = $&vmid"
echo "v_steep = $&vsteep"
echo "cmin_ff = $&cmin_ff"
echo "cmax_ff = $&cmax_ff"
echo "slope_ff_per_v = $&slope_ff_per_v"
.endc
.end
