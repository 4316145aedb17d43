* ------------------------------------------------------------------------------
* cp.sp : dual charge pump with replica matching
* ------------------------------------------------------------------------------

* Loop sign: UP sources current into out_p and out_i, so both outputs rise, and
* the oscillator speeds up when they rise. DN sinks the same current.
*
* Each pump steers a fixed current between its output and a dummy node instead of
* starving it. A small amplifier drives the UP source gate so that the dummy node
* sits at the output voltage while both switches point at it, which forces the UP
* current to equal the DN current at that voltage. The switches take the vdd_clk
* levels of the detector directly: every steering pair sits near the output
* voltage, so a 1.5 V gate level turns a PMOS fully off and an NMOS fully on.

.subckt cp vdd vss en up up_b dn dn_b ib_cp out_p out_i

* ==============================================================================
* Enable and bias
* ==============================================================================

* enable inverter
XMENP en_b  en    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMENN en_b  en    vss     vss     sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* ib_cp input diode, 50 uA from the bias cell
XM0   ib_cp ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, about 0.15 V overdrive
XMOFF ib_cp en_b  vss     vss     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the mirror gate when off

* fixed pmos bias
XMB0  vbpf  ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, 1:1 with XM0
XMB1  vbpf  vbpf  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode for headroom at 1.71 V
XMB1O vbpf  en    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* nmos cascode bias (low-voltage stack)
XMB2  vbnc  vbpf  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA from vbpf
XMB3  vbnc  vbnc  sn      vss     sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density, 1/10 of XMDC
XMB4  sn    vbnc  vss     vss     sky130_fd_pr__nfet_01v8     w=3    l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode, sets about 0.2 V on the sink
XMB4O vbnc  en_b  vss     vss     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down when off

* pmos cascode bias (low-voltage stack)
XMB5  vbpc  ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, 1:1 with XM0
XMB6  vbpc  vbpc  sp      vdd     sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ cascode density, 1/10 of XMUC
XMB7  sp    vbpc  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=12   l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ triode, sets about 0.15 V on the source
XMB7O vbpc  en    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* ==============================================================================
* Proportional pump (out_p)
* ==============================================================================

* UP source, cascode and steering pair. The source runs in triode and the wide
* cascode takes what is left of the headroom, so the replica holds UP within 3 %
* of DN up to vref + 0.4 V at 1.71 V and 125 C. A larger source drop would raise
* its gm, and with it the step that a lone pulse couples into xp through the
* Miller capacitor.
XMUSP ap    xp    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=320  l=0.5  nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ triode at 0.13 V, lvt
XMUCP bp    vbpc  ap      vdd     sky130_fd_pr__pfet_01v8_lvt w=480  l=0.5  nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 $ long channel for output resistance, wide for headroom
XMUOP out_p up_b  bp      vdd     sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ under 0.1 V drop at 1.2 mA
XMUDP dp    up    bp      vdd     sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches XMUOP

* DN steering pair, cascode and sink
XMDOP out_p dn    cnp     vss     sky130_fd_pr__nfet_01v8     w=64   l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ gate load equal to the UP pair
XMDDP dp    dn_b  cnp     vss     sky130_fd_pr__nfet_01v8     w=64   l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches XMDOP
XMDCP cnp   vbnc  ep      vss     sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ lvt cascode for 0.5 V output
XMDSP ep    ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=220  l=0.5  nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96 $ 1.22 mA, ratio 27.5 (22.5 restores the loss at 0.2 V drain), drives the filter's 1.8 pF

* On a lone DN the UP current can only charge dp. Unclamped, dp and bp rose to
* vdd, and the off UP switch, whose gate sits at 0.87 vdd, let 11 uA into out_p
* at ff, 1.89 V, 125 C. The clamp holds dp within about 0.7 V of out_p.
XMCLP dp    out_p vss     vdd     sky130_fd_pr__pfet_01v8_lvt w=32   l=0.35 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ off at balance, shortest lvt pfet

* replica amplifier: dummy node follows out_p through the UP gate
XMNAP nap   dp    tnp     vss     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, works down to 0.4 V input
XMNBP xp    out_p tnp     vss     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMNAP
XMNTP tnp   ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA tail keeps the loop slow
XMPAP nap   nap   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMPBP xp    nap   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMXPO xp    en    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the UP source off

* The UP gate is held by 8 pF to vdd and compensated by 1 pF to the dummy node.
* A lone UP pulse starves the dummy node, and the small coupling ratio and slow
* tail keep that from moving the UP current by more than about 1 %.
XCCP  xp    dp    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF Miller
XCXP  vdd   xp    sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pF gate hold
XCDP  dp    vss   sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF dummy, 12 mV per 100 ps lone pulse

* ==============================================================================
* Integral pump (out_i), the same circuit at half the width
* ==============================================================================

* UP source, cascode and steering pair
XMUSI ai    xi    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=160  l=0.5  nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ triode at 0.13 V, lvt
XMUCI bi    vbpc  ai      vdd     sky130_fd_pr__pfet_01v8_lvt w=240  l=0.5  nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ long channel for output resistance, wide for headroom
XMUOI out_i up_b  bi      vdd     sky130_fd_pr__pfet_01v8     w=32   l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ under 0.1 V drop at 500 uA
XMUDI di    up    bi      vdd     sky130_fd_pr__pfet_01v8     w=32   l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches XMUOI

* DN steering pair, cascode and sink
XMDOI out_i dn    cni     vss     sky130_fd_pr__nfet_01v8     w=32   l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gate load equal to the UP pair
XMDDI di    dn_b  cni     vss     sky130_fd_pr__nfet_01v8     w=32   l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches XMDOI
XMDCI cni   vbnc  ei      vss     sky130_fd_pr__nfet_01v8_lvt w=40   l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt cascode for 0.5 V output
XMDSI ei    ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=67.5 l=0.5  nf=9 ad=10.88 as=10.88 pd=77.9 ps=77.9 $ 375 uA, ratio 8.44; holds the zero under fc/3 at vint 1.20 V, where Ki is steepest

XMCLI di    out_i vss     vdd     sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds di within about 0.7 V of out_i

* replica amplifier
XMNAI nai   di    tni     vss     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, works down to 0.4 V input
XMNBI xi    out_i tni     vss     sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMNAI
XMNTI tni   ib_cp vss     vss     sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA tail keeps the loop slow
XMPAI nai   nai   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMPBI xi    nai   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMXIO xi    en    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the UP source off

XCCI  xi    di    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF Miller
XCXI  vdd   xi    sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF gate hold
XCDI  di    vss   sky130_fd_pr__cap_mim_m3_1 w=50   l=50   $ 5 pF dummy

.ends cp
