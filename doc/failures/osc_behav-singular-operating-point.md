# Behavioural oscillator: singular operating point

The first settling run came up with vdd_clk at 0 V and a gate node of clk_rail at -569 V. The log showed a singular matrix at the oscillator's phase node before gmin stepping found that false solution.

The phase node of the Verilog-A oscillator is a pure integrator, so it has no DC solution while the frequency error drives it. The branch on `analysis("static")` meant to hold it at zero did not take effect in the operating point that ngspice solves before a transient.

The drive is now multiplied by `$abstime > 0`, and a leak of 1e-3 per second holds the node at the operating point. Over a 2 us run the leak moves the phase by less than 1e-7 of a cycle. The settling run then started with vdd_clk at 1.50 V.
