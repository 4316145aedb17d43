// -----------------------------------------------------------------------------
// osc_behav.va : fitted oscillator and feedback divider, phase domain
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module osc_behav(vp, vint, fb, excess, vss);
    input vp, vint;
    output fb, excess;
    inout vss;
    electrical vp, vint, fb, excess, vss;
    electrical phase, seen_p, seen_i;

    // tuning curve, f = f_fit(vp, vint)
    parameter real f_zero  = 4.0e9;
    parameter real f_fit   = 4.0e9;
    parameter real v_p0    = 0.90;
    parameter real v_i0    = 0.85;
    parameter real k_p     = 80e6;
    parameter real k_i     = 200e6;
    parameter real k_ii    = 0.0;
    parameter real k_pi    = 0.0;
    parameter real k_pp    = 0.0;

    // tuning response of each input, (1 + s share tau) / (1 + s tau)
    parameter real share_p = 1.0;
    parameter real tau_p   = 1e-9;
    parameter real share_i = 1.0;
    parameter real tau_i   = 1e-9;

    // divider and output
    parameter real ratio   = 32;
    parameter real start   = 0.0;
    parameter real level   = 1.55;
    parameter real sharp   = 40;
    parameter real r_out   = 200;

    // Excess phase is kept in oscillator cycles against f_zero, so the state
    // stays small over microseconds and reltol keeps its meaning.
    parameter real scale   = 1e-9;
    parameter real leak    = 1e-3;
    parameter real g_seen  = 1e-3;

    real dp, di, f_now, cycles, argument;

    analog begin
        // voltage each varactor sees: the share at once, the rest through the bias node
        I(seen_p, vss) <+ g_seen * (V(seen_p, vss) - V(vp, vss) + tau_p * ddt(V(seen_p, vss) - share_p * V(vp, vss)));
        I(seen_i, vss) <+ g_seen * (V(seen_i, vss) - V(vint, vss) + tau_i * ddt(V(seen_i, vss) - share_i * V(vint, vss)));

        dp = V(seen_p, vss) - v_p0;
        di = V(seen_i, vss) - v_i0;
        f_now = f_fit + k_p * dp + k_i * di + k_ii * di * di + k_pi * dp * di + k_pp * dp * dp;

        // phase integrator, excess cycles against f_zero. The drive starts
        // after time zero and a slight leak holds the node, because a pure
        // integrator leaves the operating point singular.
        I(phase, vss) <+ scale * ddt(V(phase, vss));
        I(phase, vss) <+ scale * leak * V(phase, vss);
        I(phase, vss) <+ -scale * (f_now - f_zero) * ($abstime > 0 ? 1.0 : 0.0);

        cycles = V(phase, vss) + start;
        argument = 2 * `M_PI * (f_zero * $abstime + cycles) / ratio;

        // divided clock through its output resistance
        I(fb, vss) <+ (V(fb, vss) - 0.5 * level * (1 + tanh(sharp * sin(argument)))) / r_out;
        I(excess, vss) <+ (V(excess, vss) - V(phase, vss)) / 1e3;
    end
endmodule
