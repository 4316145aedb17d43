# pfd: net UP charge at zero skew

With output drivers sized for aligned complements (under 7 ps between up and up_b), `pfd_reset` at tt measured 12 fC of net charge into out_p per cycle at zero input skew, the same as a 24 ps phase offset.

At the crossing of two aligned complements near half of vdd_clk, both devices of each steering pair in cp are off, because the pair sits near the output voltage. The common source nodes then drift and return their charge unequally through the PMOS and NMOS pairs.

The final drivers were made asymmetric: up and up_b fall faster than they rise, and dn and dn_b rise faster than they fall, so each steering pair makes before it breaks. The offset fell to 2.6 ps at tt. The complements are now 22 ps to 38 ps apart at the half-supply threshold, which is over the 10 ps aimed for.
