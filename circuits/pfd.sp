* ------------------------------------------------------------------------------
* pfd.sp : tri-state phase-frequency detector with reset delay
* ------------------------------------------------------------------------------

* Both flip-flops are dynamic with D tied high. A buffered ref (fb) rising edge
* pulls yu (yd) low, which raises up (dn). The reset is an OAI gate on yu and yd,
* delayed by two inverters so that both outputs are fully high before it clears
* them.
* en low holds the reset, so up and dn stay low.
*
* The final drivers are deliberately skewed: up and up_b fall faster than they
* rise, dn and dn_b rise faster than they fall. Each steering pair in cp then
* makes before it breaks, which removes most of the net UP charge at zero skew.
* Each output drives 96 um of switch gates in cp. The drivers are twice and
* their taper stages 1.5 times the widths that served 64 um, which left the
* offset 12 ps to 24 ps early once the proportional pump was doubled.

.subckt pfd vdd_clk vss en ref fb up up_b dn dn_b

* ==============================================================================
* Input buffers
* ==============================================================================

* The flip-flops' delay follows the edge on their gates, and ref (1.8 V swing,
* slow source) and fb (vdd_clk swing) never arrive with the same edge. Strong
* inverter pairs hand both flip-flops the same fast edge. Small first inverters
* were tried and follow their input edge nearly as much. XMIA is four times XMIE
* so that the ref stage switches near the middle of the 1.8 V swing, as the fb
* stage does on vdd_clk; with equal stages the lock sat 9 ps to 12 ps early.
XMIA  rfb     ref     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ threshold near half of the 1.8 V swing
XMIB  rfb     ref     vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output edge set by the stage, not by ref
XMIC  refi    rfb     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two flip-flop gates
XMID  refi    rfb     vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two flip-flop gates
XMIE  ffb     fb      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold near half of vdd_clk
XMIF  ffb     fb      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIB
XMIG  fbi     ffb     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMIC
XMIH  fbi     ffb     vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMID

* ==============================================================================
* Flip-flops
* ==============================================================================

* UP, clocked by ref
XMUA  ua    refi    vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, series with reset
XMUB  xu    rst     ua      vdd_clk sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut during reset, no contention
XMUC  xu    rst     vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset of xu
XMUD  yu    xu      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast release of yu sets reset width
XMUE  yu    refi    ue      vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down on the ref edge
XMUF  ue    xu      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down

* DN, clocked by fb
XMDA  da    fbi     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMUA
XMDB  xd    rst     da      vdd_clk sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMUB
XMDC  xd    rst     vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMUC
XMDD  yd    xd      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMUD
XMDE  yd    fbi     de      vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMUE
XMDF  de    xd      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMUF

* ==============================================================================
* Reset
* ==============================================================================

* rs = not((yu or yd) and en)
XMRA  rs    yu      rp      vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pull-up, sized for speed
XMRB  rp    yd      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pull-up, sized for speed
XMRC  rs    en      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static hold when disabled
XMRD  rs    yu      rn      vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMRE  rs    yd      rn      vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMRF  rn    en      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Keep these two stages. Without them the reset cuts the later flip-flop short
* and the detector gain near lock rises to about 1.4.
XMRG  r1    rs      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay stage
XMRH  r1    rs      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay stage
XMRI  rst   r1      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives four reset gates
XMRJ  rst   r1      vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four reset gates

* ==============================================================================
* UP outputs
* ==============================================================================

* up_b: four inverters from yu
XMUG  qu    yu      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on yu
XMUH  qu    yu      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on yu
XMUI  ub1   qu      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMUJ  ub1   qu      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMUK  ub2   ub1     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XMUL  ub2   ub1     vss     vss     sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XMUM  up_b  ub2     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ slow rise, make before break
XMUN  up_b  ub2     vss     vss     sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast fall, make before break

* up: pass gate in place of one inverter, then three inverters
XMUO  ut    vss     yu      vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay of one inverter
XMUP  ut    vdd_clk yu      vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of one inverter
XMUQ  ua1   ut      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMUR  ua1   ut      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMUS  ua2   ua1     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XMUT  ua2   ua1     vss     vss     sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XMUU  up    ua2     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ slow rise, make before break
XMUV  up    ua2     vss     vss     sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast fall, make before break

* ==============================================================================
* DN outputs
* ==============================================================================

* dn_b: four inverters from yd
XMDG  qd    yd      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on yd
XMDH  qd    yd      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on yd
XMDI  db1   qd      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMDJ  db1   qd      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMDK  db2   db1     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XMDL  db2   db1     vss     vss     sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XMDM  dn_b  db2     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fast rise, make before break
XMDN  dn_b  db2     vss     vss     sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ slow fall, make before break

* dn: pass gate in place of one inverter, then three inverters
XMDO  dt    vss     yd      vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay of one inverter
XMDP  dt    vdd_clk yd      vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay of one inverter
XMDQ  da1   dt      vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMDR  da1   dt      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMDS  da2   da1     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XMDT  da2   da1     vss     vss     sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XMDU  dn    da2     vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=20  l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fast rise, make before break
XMDV  dn    da2     vss     vss     sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ slow fall, make before break

* ==============================================================================
* Wire load to cp
* ==============================================================================

CWU   up    vss 10f
CWUB  up_b  vss 10f
CWD   dn    vss 10f
CWDB  dn_b  vss 10f

.ends pfd
