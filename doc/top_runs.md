# Top-level transistor runs

## 1. Decks

The loop and relock benches run the whole of `pll_top` on transistors, with the kit's clock buffers as lane loads, from decks built by `top_deck` in `benches/pllbench/tencycles.py`. Every deck holds vp at 0.90 V and vint at its set value for the operating point only (`.ic`), kicks the drains at 1 ns and runs trapezoidal integration with trtol=1 and a 5 ps step ceiling. The first timepoints of the running oscillator can need more than ngspice's ten Newton iterations, so each timepoint may take up to 200 (itl4=200). The decks use ngspice's own sparse solver. The relock decks hold the CML divider in reset until 3 ns, so that it divides from its reset state once the oscillator is full, and save `clk_fb`, which must toggle at its full swing through the 2 ns before release.

The runs of one corner are listed below.

| Bench | Run | Count | Length | Release |
|---|---|---|---|---|
| loop | Short probe, hold asserted | 2 | 10 ns | 10 ns |
| loop | Full probe, hold asserted | 1 or 2 | 19 ns | 10 ns |
| loop | Ten cycles, late and early | 2 | 99 ns | 10 ns |
| relock | Window-end wake, vint 0.50 V and 1.20 V | 2 | 14 ns | 7 ns |
| relock | Wake at the lock point, phase search | 2 to 6 | 24 ns | 7 ns plus the phase |

Each deck now reports its transient timepoints, iterations and analysis time in its log (`rusage tranpoints traniter trantime`).

## 2. Start on KLU

KLU took about 40 % off the ten-cycle runs (490 CPU-s against 820 CPU-s each at tt and ff), but in the CI run of commit eafa227 every loop deck at tt, ff and `ss_cold` and every relock deck stopped in its first femtoseconds. Newton's iterates put hundreds of volts across a varactor's charge expression (`out of range for cosh` in `b.xpll.xvco.xvip.bcg` and `xvilp.bcg`), and the step then fell to the floor with trouble at `xvip.p2`, a bank node or a bias device.

The start was surveyed on the 37 top-level decks of that CI run: the loop probes at tt, ss, ff and `ss_cold`, the ten-cycle runs at ss, and the relock wakes and window-end decks at the four corners at 125 C. Each deck was run with the circuits of this commit and its own header, with only the options changed, and stopped at 0.3 ns. Note that the shorter stop sets a first step of 0.3 ps against 0.5 ps in the bench decks. A deck counts as failed on any `out of range` or `Timestep too small` line. The folders are `build/scratch/r/<setting>/<deck>`.

The settings tried and their failures are given below.

| Setting | Folder | Decks | Failed |
|---|---|---|---|
| Sparse, itl4=200 (as committed) | `sparse_itl4` | 37 | 0 |
| KLU, itl4=200 | `klu_itl4` | 37 | 8 |
| KLU, itl4=200, pivrel=0.1 | `K01_all` | 33 | 7 |
| KLU, nodesets of every node from a sparse operating point, no gmin stepping | `O_all` | 37 | 7 |
| KLU, itl4=200, pivrel=0.1 | `K_pivrel` | 10 | 1 |
| KLU, itl4=200, pivrel=1 | `K_pivrel1` | 10 | 2 |
| KLU, itl4=200, pivtol=1e-6 | `K_pivtol` | 13 | 8 |
| KLU, first step 5 fs | `B2_step` | 10 | 3 |
| KLU, first step 5 fs, itl4=1000 | `B2_itl1000` | 10 | 3 |
| KLU, first step 0.1 ps | `B1_step` | 10 | 2 |
| KLU, first step 5 ps | `B0_step` | 10 | 8 |
| KLU, first step 0.05 fs | `B3_step` | 10 | 10 |
| KLU, nodesets instead of `.ic` on vp and vint | `A_nodeset` | 10 | 9 |
| KLU, plain iteration before gmin stepping | `C_opiter` | 10 | 9 |
| KLU, abstol=1e-15 | `D_abstol` | 10 | 10 |
| KLU, source stepping | `S1_src` | 10 | 10 |
| KLU, source stepping, nodesets on vp and vint | `S2_src_ns` | 10 | 10 |
| KLU, operating point by transient (`optran 0 0 0 100n 10u 0`) | `OPT1` | 13 | 13 |

The set of 10 decks holds the 8 failures of `klu_itl4` and two decks that passed, and the set of 13 adds three failures of `K01_all`. A setting that mended one deck broke another, and which decks failed moved with the first step and the pivot threshold, so no KLU setting is taken as robust. The sparse solver started every deck.

The sparse solver also starts with far less work. On the ff probe 1 deck it took 136 iterations for the first 69 timepoints, none rejected, where KLU took 644 for 77, two rejected. The kit's varactor model defines its charge by an expression, which ngspice builds from a behavioural source and an internal inductor (`lcg`, node `cg_int1`) whose current carries the charge, so its branch row scales with the inverse of the step. ngspice reorders the matrix at the first iteration of the first time step and otherwise only when a factorization reports it singular. A step cut by 8 at the start therefore leaves KLU refactoring with pivots chosen for rows that have since changed eightfold. This is the likely cause, and it was not confirmed.

## 3. Bench runs

The loop bench below was run with the code of commit 7a1dea8 and the relock bench with that of f5846c0, both with `PLLBENCH_WORKERS=3` and `-j 1`. The two differ only in the count lines of the deck logs.

The loop bench at `ss_cold` (`build/runs/top2_loop_ss_cold`, with `benches/top_runs.toml`, which adds the corner to the loop and relock benches outside CI) met every row, and the relock bench at ss and 125 C (`build/runs/top2_relock_ss`) met its row. Every top-level deck of both ran to its end on the sparse solver.

The figures of the ten cycles at `ss_cold` are given below.

| Figure | Value |
|---|---|
| Start error at the fit's vint (probe 0, vint 0.8130 V) | -7.131 MHz |
| Probe 1 (vint 0.8530 V) | -2.147 MHz |
| Start error (probe 2, vint 0.8702 V) | +0.068 MHz |
| Natural first comparison | 106.1 ps |
| Oscillator cycles per feedback cycle | 32 |
| vp and vint steps, late | 138.91 mV, 5.131 mV |
| vp and vint steps, early | -82.04 mV, -2.535 mV |
| Correction sign, late and early | +1, +1 |
| Power in lock | 29.802 mW |
| Settled error, wander | 8.370 ps, 0.008 ps |
| Phase step and frequency step, model against transistors | 2.88 %, 11.51 % |
| Bench CPU (`cpu_s`) | 3140.7 s |

The relock figures at ss are given below.

| Figure | Value |
|---|---|
| Band code, vint at the lock point | 11, 0.8742 V |
| Droop in 50 us, worst of vint 0.50 V, 0.874 V and 1.20 V | 1.590 mV |
| First error bounds from 4 phase points | -278.2 ps, +284.4 ps (met against 300 ps) |
| vint step at the end of hold, 0.50 V and 1.20 V | +0.590 mV, -0.539 mV |
| vp swing, transistors and model | 0.2901 V, 0.3288 V |
| Start-up | 33.67 ns |
| Relock error (`error_ps`) | 2.749 ps |
| Bench CPU (`cpu_s`) | 1595.0 s |

The top-level runs of both benches are listed below with their CPU time from the bench log. The counts come from the deck logs, which the relock run did not yet write, so its rows give the saved data rows instead.

| Bench, run | CPU, s | Timepoints | Iterations |
|---|---|---|---|
| loop `ss_cold`, probe 0 | 77.0 | 2165 | 7607 |
| loop `ss_cold`, probe 1 | 78.8 | 2166 | 7619 |
| loop `ss_cold`, probe 2 | 147.9 | 4125 | 14799 |
| loop `ss_cold`, late | 672.4 or 688.5 | 21615 | 78997 |
| loop `ss_cold`, early | 672.4 or 688.5 | 21767 | 79291 |
| relock ss, window ends | 94.3 and 98.0 | 2661 and 2659 rows | |
| relock ss, wakes at the lock point | 146.0 to 178.1 (4 runs) | 4697 to 4782 rows | |

The two closed runs ran side by side and the bench log does not name them, so each CPU time may belong to either. The failed window-end decks of the CI run were also run to their ends on the sparse solver, and at `ss_cold` once on KLU, in `build/scratch/r/end_sparse` and `build/scratch/r/end_klu`.

| Deck | Solver | CPU, s | Timepoints | Iterations | vint step |
|---|---|---|---|---|---|
| tt, 125 C, vint 0.50 V | sparse | 106.5 | 2693 | 9314 | +0.740 mV |
| tt, 125 C, vint 1.20 V | sparse | 108.4 | 2736 | 9262 | -0.620 mV |
| `ss_cold`, 125 C, vint 0.50 V | sparse | 104.7 | 2733 | 9235 | +0.759 mV |
| `ss_cold`, 125 C, vint 1.20 V | sparse | 93.6 | 2679 | 8803 | -0.647 mV |
| `ss_cold`, 125 C, vint 1.20 V | KLU | 84.8 | 2687 | 9773 | -0.647 mV |

The tt steps equal those of the relock bench at tt (`build/runs/final_relock_tt`, commit feb2eb2, KLU). On this 13 ns deck KLU saved only 9 %, because its start took more iterations.

## 4. Cost

No top-level run was made cheaper. The savings that were weighed are given below with the reason each was left.

| Change | Saving | Reason left |
|---|---|---|
| KLU on the top-level decks | about 40 % of every top run | start not robust, section 2 |
| One comparison in the relock wakes (stop 8 ns earlier) | about 35 % of each wake run | vp swing read 17 % to 19 % lower when the ff wakes of `build/runs/final2_relock_ff` were read without their second comparison (0.290 V to 0.235 V at 312.5 ps), because the second pump pulse adds to the first |
| Release of the ten cycles at 6 ns instead of 10 ns | about 165 CPU-s of the loop bench | moves the start error read to 4 ns to 6 ns, before the oscillator has settled at the slow corners, and needs new runs at every corner |
| Step ceiling above 5 ps | | the project's 50 steps a cycle at 4.0 GHz, and the wake first error moved by +21 ps at 10 ps |

## 5. Wake step

The relock bench's first-error bounds came within 3 ps of the plan's 300 ps at ff and `ss_cold` in the CI run of commit e7aadd9, so the bench was run again at both corners with the step ceiling of the top-level decks and of the oscillator runs halved to 2.5 ps. The run used a scratch copy of commit a81feda with only the two `STEP` constants changed (`build/runs/wake25_ss_cold` and `build/runs/wake25_ff` in that copy, `PLLBENCH_WORKERS=4`, schematic, 125 C).

The figures of both steps are compared below.

| Figure | ff, 5 ps (CI) | ff, 2.5 ps | ss_cold, 5 ps (CI) | ss_cold, 2.5 ps |
|---|---|---|---|---|
| First error, early bound | -297.4 ps | -298.9 ps | -265.2 ps | -263.5 ps |
| First error, late bound | +264.2 ps | +262.8 ps | +297.0 ps | +298.6 ps |
| Wrap bracket | 62.5 ps | 62.5 ps | 62.5 ps | 62.5 ps |
| vint step at release | +0.129 mV | +0.182 mV | +0.144 mV | +0.207 mV |
| Droop in 50 us | 1.985 mV | 1.985 mV | 1.987 mV | 1.987 mV |
| Relock error | 0.170 ps | 0.163 ps | 0.584 ps | 0.599 ps |
| Bench CPU (`cpu_s`) | 1371 s | 2074 s | 1420 s | 2065 s |

Halving the step moved the bounds by 1.5 ps and 1.7 ps outward, and both stay inside 300 ps, by 1.1 ps at ff and 1.4 ps at `ss_cold`. The margin is thin, and the bounds are read from four phase points with the wrap bracketed to 62.5 ps. The 5 ps step is kept.

## 6. Relock at 125 C

The relock bench was run at tt and at the two fast crossings on commit c436494 (`signoff sim benches/relock_crossings.toml relock --corner NAME -j 1`, `PLLBENCH_WORKERS=2`, schematic, relock error from the model fed by those runs). The relock row holds at 125 C, so ff_rc_high ran at ff, 1.89 V, 125 C with high passives. The oscillator's drift after start came from a stand-in of its measurement that returns no drift, so the relock errors below are those of an oscillator settled from its enable.

The figures are given below.

| Figure | tt | ff_hot_low | ff_rc_high |
|---|---|---|---|
| Band code, vint at the lock point | 13, 0.8764 V | 16, 0.8604 V | 4, 0.8151 V |
| First error bounds from 4 phase points, wrap bracket 62.5 ps | -298.9 ps, +263.4 ps | -263.4 ps, +298.3 ps | -289.4 ps, +272.7 ps |
| vp about its level at release, transistor wakes | -276 mV to +297 mV | -228 mV to +312 mV | -207 mV to +243 mV |
| vp swing of the model | 0.361 V | 0.389 V | 0.306 V |
| UP and DN within 3 %, replica settled | -677 mV to +423 mV | -676 mV to +305 mV | -160 mV to +564 mV |
| UP and DN within 3 %, UP gate held at its level for vref | -349 mV to +176 mV | -112 mV to +104 mV | -67 mV to +282 mV |
| Droop in 50 us | 1.772 mV | 1.979 mV | 1.591 mV |
| Relock error | 1.553 ps | 0.258 ps | 2.176 ps |
| Bench | met, 1399 CPU-s | failed on the vp swing | failed on the vp swing |

The lock-point search now takes the logic's own band search and settled at every run, at code 4 for ff_rc_high, where the earlier search stopped after three rounds. Every wake's first error lies inside 300 ps.

Both fast crossings fail the swing check against the settled range. At ff_hot_low a late first error of 237 ps lifts vp by 312 mV, 7 mV past the point where the UP current falls 3 % under DN, and the model's swing goes to 389 mV. At ff_rc_high the pumps already differ by 2.2 % at vref and by 3 % 160 mV under it, while an early first error of 227 ps takes vp 207 mV down. The replica loop is slow against a wake's vp swing, so the range with the UP gate held at its level for vref is the nearer one in time, and every run's swing leaves it. No run was made at ss, ff or `ss_cold` at 125 C.
