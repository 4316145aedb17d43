# cp: matched range too narrow for the wake's vp swing

The relock bench reads the proportional pump on the bias cell at 125 C and fails when the wake's vp swing leaves the range about vref where UP and DN differ by at most 3 %, with the UP gate settled by the replica loop at each vp. On commit 028897f that range was -160 mV to +564 mV at ff, 1.89 V, 125 C with high passives, where the pumps already differed by 2.2 % at vref, and ended at +260 mV at ss, 1.71 V, 125 C with low passives and at +305 mV at ff, 1.71 V, 125 C with low passives. The wake swings vp by up to about 0.3 V on transistors and 0.39 V in the model.

Two causes were found in DC runs of the same deck with the internal nodes printed.

- On a lone DN the UP current has only the dummy node to go to. The dummy node and the UP steering node (bp) rose to vdd, and the off UP output switch, whose gate sits at the detector's high level of 0.87 vdd, then had 0.25 V of gate drive at 1.89 V. At ff and 125 C it passed 11 uA into out_p at vref and 32 uA at vref - 0.6 V, so the DN current read low by that much. The UP side has no such path, because its off DN switch keeps its gate at 0 V.
- At the top of vp the cascode, with its gate fixed, ran into triode and used most of the headroom, and the replica amplifier pulled the UP gate down to its floor, the tail node of the NMOS input pair, about one gate voltage under vp. UP then fell away from DN.

The fix has three parts, in `circuits/cp.sp`, the same in both pumps. An LVT PMOS clamp from the dummy node to ground, gated by the pump output, holds the dummy node within about 0.7 V of the output and is off at balance. The UP cascode is three times as wide (240 um) and its bias diode with it, so it needs much less drop in triode. The UP source is twice as wide (160 um), and its bias's triode device is three times as wide, so the source runs at about 0.13 V instead of 0.19 V at tt. In a trial with the wider source at its old drop its gm doubled, and a 1 ns lone pulse in `cp_match` read UP 3.4 % above DN at `ss_cold`, through the Miller coupling of the dummy node's step onto the UP gate (schematic). The smaller drop keeps that at 0.93 %, against 0.85 % before.

The table below gives the matched range about vref, in mV, from the relock bench's pump deck run alone at each corner (schematic, commit 028897f before and commit 8417407 after). The held range keeps the UP gate where the loop settled at vref, which is what the slow replica loop does through a wake.

| Corner | Settled, before | Settled, after | Held, before | Held, after |
|---|---|---|---|---|
| tt, 125 C | -677 / +423 | -672 / +558 | -349 / +176 | -446 / +260 |
| ss (125 C), and `ss_cold_rc_high` at 125 C | -667 / +346 | -676 / +468 | -420 / +146 | -478 / +234 |
| ff, 125 C | -304 / +499 | -656 / +630 | -110 / +220 | -396 / +282 |
| `ss_cold` at 125 C, and `ss_rc_low` | -649 / +260 | -660 / +411 | -299 / +104 | -441 / +198 |
| `ff_hot_low` | -676 / +305 | -649 / +451 | -112 / +104 | -375 / +183 |
| `ff_rc_high` at 125 C | -160 / +564 | -668 / +681 | -67 / +282 | -392 / +291 |
| `ss_cold`, -40 C | -663 / +321 | -669 / +435 | -395 / +212 | -532 / +305 |
| ff, -40 C | -705 / +574 | -709 / +679 | -509 / +320 | -500 / +362 |

UP and DN now differ by at most 0.05 % at vref at every one of these corners. In `cp_match` at tt and the crossings the pump currents at 0.9 V moved by at most 0.3 % and the pump power by 0.1 % (2.144 mW to 2.146 mW at tt). Its worst lone-pulse mismatch from 0.45 V to 1.25 V fell from -3.73 % to -1.20 % at `ss_rc_low` and from -2.20 % to -1.35 % at `ff_hot_low`, and rose by at most 0.12 points elsewhere. The detector offset (`pfd_offset`) reads -0.26 ps to 2.90 ps over tt, ss, ff and `ss_cold`, against -0.22 ps to 5.98 ps before. The static phase error (`spe`, 20 samples at tt, commit 8417407, schematic) reads -10.95 ps to 6.97 ps. The relock bench itself was not run on this change.
