# pfd: static error set by the input edges

The settling run ended at -32 ps at tt with no mismatch, against 2.6 ps from `pfd_reset`. At the end of that run vp sat 5 mV below vref and vint at 0.893 V, and each pump delivered under 1 fC of net charge a cycle, so the loop was at rest and no current left vint. The UP pulse was 210 ps wide and the DN pulse 287 ps at half of vdd_clk. The run had not quite settled at 200 cycles, which accounts for about 1 ps.

Short runs of the same deck, with the feedback edge placed at a chosen skew, gave the skew at which the integral pump's net charge a cycle is zero. The table below lists that skew at tt for the detector as first drawn.

| Feedback edge at the detector | Zero-charge error |
|---|---|
| Behavioural divider as first used (tanh edge, 10 % to 90 % in 70 ps, 1.55 V) | -31.4 ps |
| Same shape as the reference (linear 50 ps edge to 1.8 V through 200 ohm) | -4.0 ps |
| Behavioural divider with a 40 ps edge (1.55 V) | -19.3 ps |
| Behavioural divider through two small inverters on vdd_clk | -53 ps |

The detector's flip-flops took ref and fb straight on the gates of their precharge and evaluate devices, so their delay followed the input's edge rate and swing. `pfd_reset` drove both inputs from identical sources and could not see this. In the loop the reference swings 1.8 V with 50 ps edges through 200 ohm, while fb swings to vdd_clk from a CMOS stage, so the lock falls wherever the two delays happen to balance.

Each input now passes through a pair of inverters on vdd_clk (2 um NMOS and 4 um PMOS in each stage) before its flip-flop, so both flip-flops receive the same fast edge. A pair with a 1 um first stage was tried first, and its own delay followed the input edge nearly as much (-14.1 ps with the 40 ps feedback edge). With equal stages on both inputs the short runs gave -8.8 ps at tt and -7.7 ps at ss, and the settling run -9.9 ps at tt and -11.6 ps at ff, because an inverter on vdd_clk switches well below the middle of the 1.8 V reference swing. The PMOS of the reference's first stage was widened to 16 um in two fingers (8 um gave -6.5 ps at tt and -10.7 ps at ff), which moves its threshold near the middle of the swing. The behavioural divider's edge in the settling run now has the reference's 10 % to 90 % time (`sharp` 94 in `osc_behav`).

The results with the final detector and no mismatch are given in the table below. These runs used the tuning surface fitted to the oscillator before its redesign for a higher Kp, and the hold switch before it was widened (lpf: hold switch let out_i swing away from vint).

| Run | tt | ss | ff |
|---|---|---|---|
| Zero-charge error, short runs | 0.0 ps | +5.0 ps | -5.9 ps |
| Settling run, mean of the last 16 errors | -1.0 ps (settled at 200 cycles) | +4.5 ps (settled at 400 cycles) | -5.6 ps (settled at 200 cycles) |

The lock still moves with the feedback edge, though about a third as much as before. Short runs at tt with the final detector gave +3.5 ps for a 20 ps feedback edge, 0.0 ps for 40 ps and -3.6 ps for 60 ps. The settling run uses a behavioural feedback edge, and the edge that `tspc_div16` gives at each corner was not put into it. The reference stage's threshold assumes that the reference swings to the 1.8 V rail.

`pfd_reset` drives both inputs from the same source, which no longer matches the loop, and at tt it now gives -10.2 ps of charge offset at zero skew. It also runs one case with unlike inputs (ref from the 1.8 V rail, fb to vdd_clk with a 20 ps edge) and prints that offset as `charge_offset_ps_unlike` (-8.5 ps at tt). Both pulses meet the pumps at the held 0.9 V there, while in the loop the integral pump drives vint through the hold switch.
