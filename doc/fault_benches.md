# Planted circuit faults and their benches

## 1. Targets

A planted fault reruns its row at every corner and sample, so each circuit fault points at the shortest bench whose row it must break. The table below lists the two circuit faults with their rows. The logic fault keeps the logic bench.

| Fault | Patch | Row | Bench | Limit |
|---|---|---|---|---|
| fault_circuit | the detector's fb input inverter (XMIE, XMIF) drawn at l=1 | detector_offset | pfd_offset | -10 ps to 10 ps |
| fault_circuit_model | the filter resistor XR1 drawn at half its length | loop_bandwidth_short | bandwidth | 3 MHz to 5 MHz |

Both rows run at tt, ss, ff and ss_cold. fault_circuit pointed at the static phase error row before, whose 60 samples cost about 70 CPU-min, and fault_circuit_model at the model bench's bandwidth row.

## 2. Detector offset

`pfd_offset` drives the detector from ideal vdd and vdd_clk (0.866 vdd) supplies, with the pump as its load, a 50 uA pump bias and both pump outputs held at 0.9 V. ref swings to vdd with 50 ps edges and fb to vdd_clk with 20 ps edges, each through 200 ohm into 20 fF of wire. The skew is read at the detector's pins, each input at half its swing, as the loop benches read the phase error. Two runs place fb about 10 ps early and 10 ps late, and the offset is the pin skew at which the integral pump's net charge in the third cycle crosses zero. Its limit is the share of the static phase error budget given to the systematic offset with no mismatch.

The offsets of the design and of the fault are given below (the deck of commit ee6b6e8, `signoff sim ... pfd_offset --corner tt,ss,ff,ss_cold`, run folders `build/runs/pfd_offset_clean` and, on a patched copy, `pfd_offset_fault`).

| Corner | Design, ps | fault_circuit, ps |
|---|---|---|
| tt      | 3.96 | -139.2 |
| ss      | 7.65 | -189.7 |
| ff      | 0.16 | -99.2  |
| ss_cold | 8.52 | -123.4 |

The loop's static error with no mismatch at tt is -2.6 ps to 1.0 ps over the lock points, below this bench's 3.96 ps, because the loop's pump outputs sit at the lock point's vint and its supplies and bias come from clk_rail and bias. Each corner takes about 18 CPU-s.

## 3. Bandwidth

`bandwidth` makes the model bench's band search, tuning fit, tuning-node loads, filter, pump, reset width and feedback delay runs, and takes the crossover from the same phase-domain model at the same three lock points, printing the one nearest either limit as the model bench does. It leaves out the noise and ripple runs, which do not enter the crossover. Its figure is the model bench's own bandwidth.

The first runs of this bench read the crossover at the corner's own lock point alone, before the lock-point reading and the pump and filter changes (run folders `build/runs/bandwidth_<corner>`, and `bandwidth_fault_tt` on a patched copy, with `PLLBENCH_WORKERS=1`). They are kept below for the fault's effect and the cost, and the sign-off run gives the figures of the present design.

| Corner | Design, MHz | Margin, degrees | fault_circuit_model, MHz | CPU, s |
|---|---|---|---|---|
| tt      | 4.493    | 64.79 | 2.623 | 291 (432 for the fault run) |
| ss      | 4.296    | 65.09 |       | 393 |
| ff      | 3.883    | 63.58 |       | 366 |
| ss_cold | no value |       |       | 335 before the stop |

At ss_cold the feedback delay run stopped then, because the converter after the CML divider gave no edge at ss and -40 C. The converters' and the divide-by-16's low-threshold stages have mended that.

## 4. Cost

The four faults share a budget of 40 CPU-min. fault_circuit takes about 1.2 CPU-min at the four corners, fault_circuit_model about 23 CPU-min (about 6 CPU-min a corner), and fault_logic about 1.3 CPU-min, which leaves about 14 CPU-min for the fault in the drawn divider. The bandwidth row itself adds about 23 CPU-min to the spec check, against the roughly 55 CPU-min that fault_circuit_model would take on the model bench at four corners (610 CPU-s a corner and 1440 at tt with the noise runs, in the CI run of f2e7e9f).
