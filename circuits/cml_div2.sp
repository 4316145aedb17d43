* ------------------------------------------------------------------------------
* cml_div2.sp : CML quadrature divide-by-2 with input coupling
* ------------------------------------------------------------------------------

.subckt cml_div2 vdd vss rst ib_cml ck_p ck_n i_p i_n q_p q_n

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* The drains swing about 1.6 V a side around vdd. Series MIM over shunt MIM
* (plus the clock gates) divides that by about 3.5, so the clock nodes stay
* inside 1.8 V ratings, and the series pair loads each drain by about 40 fF.
xcc_p ck_p  ckg_p sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcc_n ck_n  ckg_n sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xcs_p ckg_p vss   sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
xcs_n ckg_n vss   sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0

* bias feed, about 20 kohm, high-pass corner near 40 MHz
xrb_p ckg_p vbck vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb_n ckg_n vbck vss sky130_fd_pr__res_high_po w=0.35 l=20

* wire load, drain taps to the coupling capacitors
cw_ckp ck_p vss 4f
cw_ckn ck_n vss 4f

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* input diode, unit for the tail mirrors
xmin     ib_cml ib_cml vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 50 uA copy for the clock bias
xmb1     pb     ib_cml vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1     pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2     vbck   pb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clock bias is one tail Vgs plus about 0.45 V, so the tail keeps its
* headroom as the clock crosses and the clock peak stays under 1.9 V.
xrbk  vbck vtr vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xmtr     vtr    vtr    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbck decoupling, about 0.21 pF
xcbck vbck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Master latch (I), tracks on ck_p
* ------------------------------------------------------------------------------

* The loads return to the vdd port, which is tied to vdd_clk at the top. On
* the raw rail the output common mode carried the whole vdd ripple into the
* converters and moved their delay by 1.6 ps pp at ss for 30 mV pp at 20 MHz.
xrl_ip vdd i_p sky130_fd_pr__res_generic_po w=2 l=12
xrl_in vdd i_n sky130_fd_pr__res_generic_po w=2 l=12

xmti_p   i_n    q_n    st_i   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmti_n   i_p    q_p    st_i   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmri_p   i_n    i_p    sr_i   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
xmri_n   i_p    i_n    sr_i   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
xmci_t   st_i   ckg_p  tl_i   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmci_h   sr_i   ckg_n  tl_i   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* tail 1.8 mA, 36:1 from ib_cml
xmtl_i   tl_i   ib_cml vss    vss  sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=36 ad=10.73 as=10.73 pd=84.73 ps=84.73

* ------------------------------------------------------------------------------
* Slave latch (Q), tracks on ck_n
* ------------------------------------------------------------------------------

xrl_qp vdd q_p sky130_fd_pr__res_generic_po w=2 l=12
xrl_qn vdd q_n sky130_fd_pr__res_generic_po w=2 l=12

xmtq_p   q_n    i_p    st_q   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmtq_n   q_p    i_n    st_q   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmrq_p   q_n    q_p    sr_q   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
xmrq_n   q_p    q_n    sr_q   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
xmcq_t   st_q   ckg_n  tl_q   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmcq_h   sr_q   ckg_p  tl_q   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* tail 1.8 mA, 36:1 from ib_cml
xmtl_q   tl_q   ib_cml vss    vss  sky130_fd_pr__nfet_01v8 w=72 l=0.3 nf=36 ad=10.73 as=10.73 pd=84.73 ps=84.73

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* rst pulls i_n and q_n low, holding i and q high. The p-side copies are tied
* off so that every output carries the same junction load.
xmrs_in  i_n    rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrs_qn  q_n    rst    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrs_ip  i_p    vss    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrs_qp  q_p    vss    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire load, outputs routed to six converters
cw_ip i_p vss 12f
cw_in i_n vss 12f
cw_qp q_p vss 12f
cw_qn q_n vss 12f

.ends cml_div2
