# tank: substrate networks returned to global ground

The coils' winding-end networks (cpend or csend in series with rend) returned to node 0 inside `tank`, and the cell had no ground port. The substrate current of the tank then never flowed in the IP's vss, and a bench that moved vss could not see it.

`tank` now has a vss port, last in its list (`d_p d_n g_p g_n ct_d ct_g vss`), and all four networks return to it.
