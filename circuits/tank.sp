* ------------------------------------------------------------------------------
* tank.sp : coupled-coil class-F tank, pi models
* ------------------------------------------------------------------------------

* Each coil is split at its centre tap into two coupled halves. The series
* loss of a half is half the coil's reactance at 4.0 GHz over coil_q, so that
* each coil's differential Q at 4.0 GHz is the corner's coil_q.

.subckt tank d_p d_n g_p g_n ct_d ct_g vss

* ------------------------------------------------------------------------------
* Coil values
* ------------------------------------------------------------------------------
* The primary steps down to the secondary (turns ratio 2.3), so the gates and
* the bank swing about half the drain swing and the secondary can carry the
* large capacitance that a 5 V pair and 5 V bank switches bring. The coupling
* (kl + ku) / (1 + kh) = 0.73 puts the second drain impedance peak at three
* times the first at tt with the oscillator's capacitances (tank_ac), the
* class-F condition of "A 0.07mm2 18.7-to-28.5GHz Dual-Mode Class-F VCO with
* Compact Harmonic Shaping Topology", section II.A.
* Both coils are 0.933 of their first values, which lifts every band by
* 3.5 % at the same ratio. The drain follower had lowered the bands by about
* 1.8 %, and the top of the range missed 4.10 GHz at ss and at ff with high
* capacitors.
.param lpri   = 5.13n
.param lsec   = 0.933n
.param kh     = 0.5
.param kl     = 0.75
.param ku     = 0.35
.param fq     = 4.0e9
.param lph    = {lpri / (2 * (1 + kh))}
.param lsh    = {lsec / (2 * (1 + kh))}
.param rph    = {6.283185 * fq * (lpri / 2) / coil_q}
.param rsh    = {6.283185 * fq * (lsec / 2) / coil_q}

* winding capacitance and substrate loss at each coil end
.param cpend  = 20f
.param csend  = 25f
.param rend   = 40

* ------------------------------------------------------------------------------
* Primary, d_p to ct_d to d_n
* ------------------------------------------------------------------------------
lp1  d_p   pa    {lph}
rp1  pa    ct_d  {rph}
lp2  ct_d  pb    {lph}
rp2  pb    d_n   {rph}

cpe1 d_p   pe1   {cpend}
rpe1 pe1   vss   {rend}
cpe2 d_n   pe2   {cpend}
rpe2 pe2   vss   {rend}

* ------------------------------------------------------------------------------
* Secondary, g_p to ct_g to g_n
* ------------------------------------------------------------------------------
ls1  g_p   sa    {lsh}
rs1  sa    ct_g  {rsh}
ls2  ct_g  sb    {lsh}
rs2  sb    g_n   {rsh}

cse1 g_p   se1   {csend}
rse1 se1   vss   {rend}
cse2 g_n   se2   {csend}
rse2 se2   vss   {rend}

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
* Both coils are wound the same way, so g_p follows d_p at the first peak.
kpp  lp1 lp2 {kh}
kss  ls1 ls2 {kh}
kl1  lp1 ls1 {kl}
kl2  lp2 ls2 {kl}
ku1  lp1 ls2 {ku}
ku2  lp2 ls1 {ku}

.ends tank
