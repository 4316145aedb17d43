# clk_rail: false operating point on a res_xhigh_po sense divider

The first servoed rail took its sense dividers (`vdd_clk` and the middle node down to vss) from res_xhigh_po, like the reference divider. Its operating points logged "singular matrix: check node" on a sense tap and went through gmin stepping at tt. At ss and -40 C the operating point came back with the tap at 605 V and `vdd_clk` at 0.06 V.

The body resistance of res_xhigh_po grows with the voltage across it, so a Newton step that throws a floating tap far from the supplies finds almost no conductance there, and gmin stepping ended on that point. The reference divider, whose ends are the supplies, showed no warning and stays in res_xhigh_po.

Both sense dividers are now res_high_po (w=0.35), whose model is linear. The warnings are gone at all seven corners, and the operating point matches a transient from zero and one from every node at vdd.
