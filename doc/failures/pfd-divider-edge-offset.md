# pfd: net UP charge from the divider's slow fb edge

## 1. Symptom

The first comparison of the transistor cycles carried a net UP charge. From 30 ps early at ss the first correction moved vp by +3.26 mV and vint by +0.148 mV, the wrong way, against +36.50 mV and +1.183 mV from 30 ps late (`make cycles` on commit d857624, transistors). The early and late vint steps from 100 ps at ss were -1.055 mV and +2.340 mV. The common part is worth about 38 ps of error at ss and about 24 ps at tt. The settling run, with the behavioural oscillator and divider, sits within 7 ps of zero at every corner.

## 2. Not a first-comparison charge

The vp and vint records of the twenty 30 ps cycles of `make cycles` on commit c9e8ff1 were read again with the loop bench's windows at every comparison. At ss the half sum of the late and early vint steps was 1.02 mV at the first comparison and between 0.94 mV and 1.05 mV at each of the nineteen after it, so the UP charge comes with every comparison. At ss the half sum of the two runs' errors stayed within 3.3 ps of zero while vint rose by about 1 mV a cycle. At ff and `ss_cold` it moved to -31.6 ps and -25.2 ps by the tenth cycle, where the error's own DN charge balances the extra UP charge. The transistor loop therefore pulls toward an early fb edge, which the settling and static-error runs cannot show.

## 3. Block runs

The deck `benches/cp_first.sp` runs two copies of the detector, both pumps and the filter as `pll_top` connects them, loaded by MIM capacitors of the measured varactor loads. The divider copy takes fb, run and hold from `tspc_div16` itself, clocked at 2.0 GHz through 200 ohm with 50 ps edges and released as in the loop bench. The fast copy takes fb as a 40 ps edge through 200 ohm, as the behavioural divider gives it, and run and hold at the same times. Both copies rest for 18 ns from the operating point before the first comparison, as on the top-level deck. The reference moves to put the divider copy's comparisons at -100, -30, +30 and +100 ps at the pins, and twelve comparisons follow at the same skew. The deck prints the charge of each pump over one reference period at the first and at the twelfth comparison, and the skew at which each charge crosses zero between the two 30 ps cases.

The deck has no entry in the project's configurations yet. It was run by `signoff sim` as a deck bench with the cells `pfd`, `cp`, `lpf` and `tspc_div16`, one corner a run.

The results are given in the table below, from the deck on commit ed956b5 (schematic, one corner a run, `vdd_clk` at 0.866 vdd from a source and the pump bias from a 50 uA source). The rise is taken from 20 % to 80 % of the swing at the pin.

| Corner | fb rise, divider, ps | fb rise, fast, ps | Zero, divider, first, ps | Zero, divider, twelfth, ps | Zero, fast, first, ps | Zero, fast, twelfth, ps |
|---|---|---|---|---|---|---|
| tt | 74.5 | 24.5 | -22.30 | -22.27 | -1.16 | -1.20 |
| ss | 106.3 | 24.5 | -35.43 | -35.25 | -0.08 | 0.01 |
| ff | 54.6 | 24.5 | -14.76 | -14.87 | -3.55 | -3.66 |
| ss_cold | 80.4 | 24.3 | -29.19 | -29.11 | 0.89 | 0.46 |

The zero is that of the integral pump. The proportional pump's lies within 0.9 ps of it at tt, ss and ff, and within 2.9 ps at `ss_cold`. The reference rises in 31 ps to 32 ps at every corner.

The charges of the divider copy at ss are given in the table below, in fC, positive into the filter.

| Skew at the pins, ps | Proportional, first | Proportional, twelfth | Integral, first | Integral, twelfth |
|---|---|---|---|---|
| -100 | -38.05 | -40.26 | -24.78 | -25.43 |
| -30 | 3.13 | 3.40 | 2.08 | 2.08 |
| +30 | 39.39 | 41.12 | 25.07 | 25.86 |
| +100 | 78.48 | 78.45 | 50.76 | 52.64 |

The zero-charge skews of the first and twelfth comparisons agree within 0.5 ps at every corner. The charge of one pump grows by at most 11 % in magnitude over twelve comparisons of one sign (8.7 fC at `ss_cold`), in both directions alike, as vp and vint move away from their start. At tt, ss and ff the UP and DN pulses at the detector's outputs were within 6 ps of their twelfth-comparison widths at the first comparison. At `ss_cold` both pulses of the first comparison were 10 ps to 19 ps wider than at the twelfth, together, so the reset is slower on the first comparison there, but the net charge does not follow it. This rules out the candidates of the first pulses: charge sharing from the pumps' dummy nodes at rest, the detector's first reset from its rest state, a difference of the pulse widths at the first comparison, the enable of the detector and the closing of hold from the divider, and the filter's switches.

## 4. Cause

With the divider's edge the zero-charge skew is -22.3 ps at tt, -35.4 ps at ss, -14.8 ps at ff and -29.2 ps at `ss_cold`, and with the fast edge it lies between -3.7 ps and +0.9 ps. At zero skew the divider copy's integral pump delivers 13.6 fC at ss, which is 36 ps of its 375 uA, against the 38 ps and 24 ps read on the transistor cycles at ss and tt. The detector's fb input stage (4 um PMOS, 2 um NMOS on `vdd_clk`) switches later after the pin's half swing the slower the edge, by 0.37 ps to 0.54 ps per ps of rise over the four corners. The divider's output gate pulls fb up through a 6 um, 0.35 um low-threshold PMOS into 20 fF of wire and the detector's input, so fb rises in 55 ps to 106 ps over the corners in the block deck, and in 133 ps at ss on the top-level deck (records of commit c9e8ff1). The reference reaches the detector with a 32 ps rise. `pfd_offset` drives fb with a 20 ps edge and the settling and static-error runs with the behavioural divider's 40 ps edge, so no row sees the offset.

## 5. Changes tried

A short form of the deck, the first comparison alone at -30 ps and +30 ps, was run with plain ngspice on the circuits of commit ed956b5 with one device changed. The zero-charge skews are given in the table below.

| Change | ss, divider, ps | ss, fast, ps | tt, divider, ps | tt, fast, ps |
|---|---|---|---|---|
| None | -35.43 | -0.08 | -22.30 | -1.16 |
| Detector fb stage NMOS (XMIF) 4 um | -14.77 | +14.61 | not run | not run |
| Detector fb stage PMOS (XMIE) 2 um | -28.62 | +4.46 | not run | not run |
| Divider output pull-up (xmfb_p1) 16 um | -24.83 | -0.06 | -14.77 | -1.13 |

A lower threshold in the detector's fb stage moves the offsets of both edges together and leaves their difference near 30 ps at ss, so it would trade the loop's offset for one in `pfd_offset` (row limit 10 ps), which drives the fast edge. A pull-up of twice the width brings the divider's rise at ss to 83 ps and the offset to -24.8 ps, still at about 0.45 ps per ps of rise.

## 6. Fix

No change to the detector, pumps or filter removes the offset without moving the fast-edge offset that `pfd_offset` holds to 10 ps, so none was made. The offset must be removed where the edge is made. The fb output of `tspc_div16` needs an edge near the reference's (a sharper output stage or a buffer), and the release's matched delay, which copies this path, must follow it. The behavioural divider of the settling and static-error runs, and `pfd_offset`, should then take the divider's own fb edge at each corner, so that the static error row sees what the loop sees. Until then the transistor loop's zero-charge point lies 15 ps to 35 ps early over the four corners.
