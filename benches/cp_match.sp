cp_match: pump currents, matching and pulse charge against output voltage
* ------------------------------------------------------------------------------
* cp_match.sp : pump current, matching and pulse charge
* ------------------------------------------------------------------------------

.option method=trap
.param vclk = {0.866*vdd}

* supplies and bias
vsup  vdd   0 {vdd}
ven   en    0 {vdd}
iib   vdd   ib 50u

* switch controls from a detector on vdd_clk, through 200 ohm with 50 ps edges
* UP alone at 3 ns (1 ns) and 15 ns (100 ps), DN alone at 7 ns and 19 ns, both at 11 ns
vupd  upd   0 pwl(0 0 2.975n 0 3.025n {vclk} 3.975n {vclk} 4.025n 0 10.975n 0 11.025n {vclk} 11.975n {vclk} 12.025n 0 14.975n 0 15.025n {vclk} 15.075n {vclk} 15.125n 0)
vupbd upbd  0 pwl(0 {vclk} 2.975n {vclk} 3.025n 0 3.975n 0 4.025n {vclk} 10.975n {vclk} 11.025n 0 11.975n 0 12.025n {vclk} 14.975n {vclk} 15.025n 0 15.075n 0 15.125n {vclk})
vdnd  dnd   0 pwl(0 0 6.975n 0 7.025n {vclk} 7.975n {vclk} 8.025n 0 10.975n 0 11.025n {vclk} 11.975n {vclk} 12.025n 0 18.975n 0 19.025n {vclk} 19.075n {vclk} 19.125n 0)
vdnbd dnbd  0 pwl(0 {vclk} 6.975n {vclk} 7.025n 0 7.975n 0 8.025n {vclk} 10.975n {vclk} 11.025n 0 11.975n 0 12.025n {vclk} 18.975n {vclk} 19.025n 0 19.075n 0 19.125n {vclk})
rup   upd   up   200
rupb  upbd  up_b 200
rdn   dnd   dn   200
rdnb  dnbd  dn_b 200

* outputs held at the swept voltage
vop   op    0 0.9
voi   oi    0 0.9

xdut vdd 0 en up up_b dn dn_b ib op oi cp

.control
set numdgt=4
let worst_p = 0
let worst_i = 0
let worst_pb = 0
let worst_ib = 0
foreach tag 040 050 060 070 080 090 100 110 120 130
  let vo = $tag/100
  alter vop dc = vo
  alter voi dc = vo
  tran 2p 23n 0 10p
  let vo = $tag/100
  meas tran up_p   avg i(vop) from=3.4n  to=3.9n
  meas tran dn_p   avg i(vop) from=7.4n  to=7.9n
  meas tran both_p avg i(vop) from=11.4n to=11.9n
  meas tran up_i   avg i(voi) from=3.4n  to=3.9n
  meas tran dn_i   avg i(voi) from=7.4n  to=7.9n
  meas tran both_i avg i(voi) from=11.4n to=11.9n
  meas tran isup   avg i(vsup) from=0.5n to=2.5n
  meas tran qup_p  integ i(vop) from=14.8n to=17.5n
  meas tran qdn_p  integ i(vop) from=18.8n to=21.5n
  meas tran qup_i  integ i(voi) from=14.8n to=17.5n
  meas tran qdn_i  integ i(voi) from=18.8n to=21.5n
  let iup_p = up_p*1e6
  let idn_p = -dn_p*1e6
  let iup_i = up_i*1e6
  let idn_i = -dn_i*1e6
  let mis_p = 100*(iup_p-idn_p)/(0.5*(iup_p+idn_p))
  let mis_i = 100*(iup_i-idn_i)/(0.5*(iup_i+idn_i))
  let ovl_p = 100*both_p*1e6/(0.5*(iup_p+idn_p))
  let ovl_i = 100*both_i*1e6/(0.5*(iup_i+idn_i))
  let power = -isup*v(vdd)[0]*1e3
  if vo > 0.45
  if vo < 1.25
    if abs(mis_p) > abs(worst_p)
      let worst_p = mis_p
    end
    if abs(mis_i) > abs(worst_i)
      let worst_i = mis_i
    end
    if abs(ovl_p) > abs(worst_pb)
      let worst_pb = ovl_p
    end
    if abs(ovl_i) > abs(worst_ib)
      let worst_ib = ovl_i
    end
  end
  end
  let qu_p = qup_p*1e15
  let qd_p = qdn_p*1e15
  let qu_i = qup_i*1e15
  let qd_i = qdn_i*1e15
  echo "p_up_ua_$tag = $&iup_p"
  echo "p_dn_ua_$tag = $&idn_p"
  echo "i_up_ua_$tag = $&iup_i"
  echo "i_dn_ua_$tag = $&idn_i"
  echo "p_mismatch_pct_$tag = $&mis_p"
  echo "i_mismatch_pct_$tag = $&mis_i"
  echo "p_both_on_pct_$tag = $&ovl_p"
  echo "i_both_on_pct_$tag = $&ovl_i"
  echo "p_q_up_fc_$tag = $&qu_p"
  echo "p_q_dn_fc_$tag = $&qd_p"
  echo "i_q_up_fc_$tag = $&qu_i"
  echo "i_q_dn_fc_$tag = $&qd_i"
  echo "power_mw_$tag = $&power"
end
echo "p_mismatch_worst_pct = $&worst_p"
echo "i_mismatch_worst_pct = $&worst_i"
echo "p_both_on_worst_pct = $&worst_pb"
echo "i_both_on_worst_pct = $&worst_ib"
.endc
.end
