# Loop, model and spe bench runs

## 1. Design of the runs

The loop bench settles the loop around the behavioural oscillator, with the detector, pumps, filter, bias and rail on transistors, and then steps the reference in phase and in frequency from that lock. The model bench reads the supply pushing from a transistor oscillator run with 30 mV pp of 20 MHz ripple on vdd, and the other ripple paths from one run with every block on the rippled supply. The spe bench reads each lock point's static error from the cycles on either side of a 40 ps reference shift. The settling, step, ripple and lock runs were made cheaper, and each change was compared with the old setting at the same corner. The pushing run keeps its cost, for the reason given in section 4, and the settling run keeps its start and length.

CPU time on this machine varies by up to 50 % with the load of other runs, so every comparison also gives ngspice's count of accepted timepoints (the data rows of the run). Old CPU figures from the CI run of commit eafa227 were taken under full load, and are higher than those of the same decks run later.

The changes and their effect on the accepted timepoints of one run are summarized below.

| Run | Bench | Change | Data rows, old | Data rows, new | Largest move of a figure |
|---|---|---|---|---|---|
| `settle` | loop | 40 ps step ceiling in place of 20 ps, and a run that has not settled is followed by one from its end state | 91248 (tt) | 56573 (tt) | +0.47 ps of the settled error (ss_cold) |
| `phase_step` | loop | 40 ps step ceiling in place of 20 ps | 57152 (tt) | 35092 (tt) | 0.18 ps of the response |
| `frequency_step` | loop | 40 ps step ceiling in place of 20 ps | 57325 (tt) | 35633 (tt) | 0.22 ps of the response |
| `push_NN` | model | none | 25986 (ss_cold) | 25986 (ss_cold) | none |
| `ripple_all` | model | window opens at 20 ns, run stops at 145 ns | 15748 (ss_cold) | 14730 (ss_cold) | 0.20 % of the ripple total |
| `lock` | spe | runs stop 0.5 ns after the last reference edge | 1631 (tt, first point) | 1510 (tt, first point) | none at 0.01 ps |

The loop runs of sections 2 and 3 were made with a scratch script outside the repository that calls the functions of `benches/pllbench/closedloop.py` at one corner. It was given the tuning surface, tuning-node loads and rail current of that corner, from its own fit at tt and from the settling decks of the CI run of commit eafa227 at ss, ff and ss_cold. The circuits of that commit are those of this one. Run folders below are named relative to `build/exp/`, and the CI run's folders relative to its `build/signoff/ticfold/spec/`.

## 2. Settling run

The settling run keeps its start from the preset with the feedback 1 ns late, because the specification's closed loop starts from preset voltages with a phase error and the lock rows keep the 1 ns start (review row R9). Its first run keeps 200 cycles, and its stop rule is unchanged: a run has settled when the mean phase error of its last 16 cycles lies within 2 ps of the mean of the 16 before. The test first passes after 120 cycles at tt, 2.2 ps from the value after 200, after 128 cycles at ff and ss_cold, within 0.2 ps, and at ss only after 200. A shorter first run would therefore move the tt row by more than its spread and cost a second run at ss.

A run that has not settled used to be repeated from the start with 400 cycles. It is now followed by a run of 96 cycles that starts from the vint and phase error of its last 16 cycles, with the operating point found as in the step runs, until 400 cycles have been run in all. `settle_cycles` is the number of cycles run in all. At the four corners the first run settled, so no second run was needed there. The restart was run at ss_cold from the end of a 48-cycle run (`ss_cold/newsettle`). That run had not settled, and the 96-cycle run from its end read 8.399 ps and 0.013 ps, within 0.02 ps of a single run of 200 cycles.

The settling run now takes the 40 ps step ceiling of the step runs (section 3) in place of 20 ps. The preset run of 200 cycles was made with it at tt and ss_cold and compared with the 20 ps runs in the table below.

| Corner | Run | Ceiling | Data rows | CPU, s | settle_error_ps | settle_wander_ps | vint, V |
|---|---|---|---|---|---|---|---|
| tt | `tt/settle_preset` | 20 ps | 91248 | 377.5 | -2.481 | 0.035 | 0.8013 |
| tt | `tt/preset40` | 40 ps | 56573 | 339.2 | -2.465 | 0.098 | 0.8013 |
| ss_cold | CI, `loop/ss_cold/loop/settle` | 20 ps | 90711 | 480.9 | 8.370 | 0.008 | 0.8292 |
| ss_cold | `ss_cold/preset40` | 40 ps | 57092 | 352.2 | 8.843 | 0.003 | 0.8293 |

The settled error moved by 0.02 ps at tt and 0.47 ps at ss_cold, and the run has 37 % to 38 % fewer timepoints. The reference spur moved by less than 0.1 dB. The CPU figures were taken under different loads from other runs on the machine, so the timepoints are the better measure. ss and ff were compared later (section 8).

A first run of 64 cycles from the preset, followed by a 96-cycle run from its end state, was also tried with the first 64 cycles of the preset runs above. After 64 cycles vint still lies 21 mV from lock at tt and 58 mV at ss, so the second run is nearly a second acquisition. It read -3.082 ps at tt (`tt/chain64`), and at ss it had not settled after 96 cycles, its last two means 3.1 ps apart (`ss/chain64`).

A start at the fitted lock point was also run, with vint held by its `.ic` and the first feedback edge on the reference's mid-edge. It settles in 96 cycles, about half the cost, but it does not start from the preset with a phase error, so it is not used. Its figures are given below for a later choice, with the old bench's run of 200 cycles from the CI run of commit eafa227 (`loop/CORNER/loop/settle`). Runs of 200 cycles from the lock point were made at tt, ss and ss_cold, and the figures after their first 96 cycles are those of a 96-cycle run from the same start.

| Corner | Run | Cycles | Data rows | CPU, s | settle_error_ps | settle_wander_ps | vp offset, mV | vint, V |
|---|---|---|---|---|---|---|---|---|
| tt | preset, CI | 200 | 91248 | 561.4 | -2.481 | 0.035 | -3.62 | 0.8013 |
| tt | preset, again (`tt/settle_preset`) | 200 | 91248 | 377.5 | -2.481 | 0.035 | -3.62 | 0.8013 |
| tt | lock point (`tt/settle_lock`) | 200 | 90224 | 397.7 | -2.334 | 0.071 | -3.52 | 0.8012 |
| tt | lock point, first 96 cycles | 96 | 43373 | | -2.329 | 0.109 | -3.51 | 0.8012 |
| ss | preset, CI | 200 | 89068 | 539.6 | 1.654 | 0.667 | -5.96 | 0.8846 |
| ss | lock point (`ss/settle_lock`) | 200 | 88434 | 456.1 | 3.178 | 0.013 | -3.97 | 0.8827 |
| ss | lock point, first 96 cycles | 96 | 42523 | | 3.730 | 0.197 | -3.25 | 0.8820 |
| ff | preset, CI | 200 | 93064 | 533.2 | -6.466 | 0.067 | -2.08 | 0.8687 |
| ff | lock point (`ff/newsettle96`) | 96 | 44438 | 223.3 | -6.498 | 0.003 | -2.12 | 0.8688 |
| ss_cold | preset, CI | 200 | 90711 | 480.9 | 8.370 | 0.008 | -4.14 | 0.8292 |
| ss_cold | lock point (`ss_cold/settle_lock`) | 200 | 89982 | 587.1 | 8.388 | 0.001 | -4.13 | 0.8292 |
| ss_cold | lock point, first 96 cycles | 96 | 43283 | | 8.896 | 0.050 | -3.90 | 0.8290 |

The preset run had not settled at ss, where its last two means still differed by 1.02 ps, and the run from the lock point shows where that corner comes to rest. After 96 cycles from the lock point the mean lay within 0.55 ps of 200 cycles from the same start at tt, ss and ss_cold, and within 0.03 ps of the preset run at ff. The fitted lock point holds vp at 0.90 V, but the loop locks with vp about 4 mV below vref, which lies 11 mV lower at ss_cold. There the loop settles 16 mV higher in vint, the phase error rises to 21 ps before it falls, and the 2 ps test passed after 32 cycles at 16.9 ps and after 72 cycles at 9.73 ps. A first run from the lock point therefore needs about 96 cycles. Shorter first runs of 48 cycles read -2.332 ps at tt (`tt/newsettle`), 5.525 ps at ss (`ss/newsettle`) and -6.756 ps at ff (`ff/newsettle`).

## 3. Step runs

The step runs start from the settled vint and phase error, as before, and now take the 40 ps step ceiling of the settling run in place of 20 ps. Both ceilings were run at tt from vint 0.801167 V and -2.334 ps. The responses are compared cycle by cycle over the 120 cycles that the model comparison reads.

| Run | Ceiling | Data rows | CPU, s | vp swing, V | Peak error, ps | Largest move of the response |
|---|---|---|---|---|---|---|
| Phase step (`tt/phase20`) | 20 ps | 57152 | 383.6 | 0.24676 | -203.7 | reference |
| Phase step (`tt/phase40`) | 40 ps | 35092 | 216.1 | 0.24676 | -203.6 | 0.18 ps (0.09 % of the peak) |
| Frequency step (`tt/frequency20`) | 20 ps | 57325 | 324.3 | 0.25962 | 144.2 | reference |
| Frequency step (`tt/frequency40`) | 40 ps | 35633 | 221.7 | 0.25963 | 144.1 | 0.22 ps (0.15 % of the peak) |

The step error rows are the largest model error as a share of the response peak, so they can move by no more than the response did, 0.15 percentage points at most. The 40 ps ceiling takes 38 % off the timepoints of each step run. ss and ff were compared later (section 8), and ss_cold was not.

## 4. Supply pushing

The pushing run (`push_NN`) was not changed. Its tables from the CI run of commit eafa227 were read again over shorter windows, and the pushing moved by far more than the ripple row can bear. The read in use opens at 25 ns and spans two ripple periods.

| Window | tt, MHz/V | ss, MHz/V | ff, MHz/V | ss_cold, MHz/V |
|---|---|---|---|---|
| 25 ns, two periods (in use) | 17.51 | 11.12 | 15.81 | 28.27 |
| 20 ns, two periods | 17.33 | 12.37 | 13.56 | 25.99 |
| 15 ns, two periods | 16.05 | 13.42 | 8.37 | 21.58 |
| 25 ns, one period | 15.80 | 12.21 | 11.00 | 23.16 |

The frequency still drifts after 25 ns as the varactor bias nodes follow the swing through 240 kohm. A window from 20 ns moved the pushing by -14 % to +11 %, and one period by -30 % to +10 %. Pushing makes up most of the ripple jitter (1.86 of 1.99 ps pp at ss_cold), so the ripple row would move by nearly as much. The run lives in `benches/pllbench/oscillator.py`, and a cheaper read needs a start closer to the running state of those nodes.

## 5. Ripple run

The whole-supply ripple run (`ripple_all`) now opens its window at 20 ns instead of 30 ns and keeps its 2.5 ripple periods, so it stops at 145 ns instead of 155 ns. The CI run's tables were read again over each window, with the model's other paths left as they were, and the ripple total changed as given below.

| Window | ss, ps pp | ff, ps pp | ss_cold, ps pp | Stop |
|---|---|---|---|---|
| 30 ns, 2.5 periods (old) | 0.6743 | 1.3766 | 1.9906 | 155 ns |
| 20 ns, 2.5 periods (new) | 0.6738 | 1.3738 | 1.9917 | 145 ns |
| 25 ns, 2.5 periods | 0.6583 | 1.3727 | 1.9854 | 150 ns |
| 15 ns, 2.5 periods | 0.6792 | 1.3665 | 1.9891 | 140 ns |
| 20 ns, 2.2 periods | 0.6965 | 1.3669 | 1.9877 | 130 ns |

The 20 ns window moves the total by -0.07 %, -0.20 % and +0.06 %, less than the 25 ns window did. Fewer periods leave fb's 125 MHz edges too few to span two tone periods from 20 ns, and 2.2 periods moved the ss total by 3.3 %. The model bench at tt had no table in that CI run, and the split runs of `ripple.paths` were not read again.

## 6. Static phase error lock deck

The lock deck's runs now stop 0.5 ns after the last reference edge instead of half a period after it. The last edge only closes the last charge window and gives the feedback edge that its comparison needs. Two tt samples were run with `signoff sim signoff/ticfold.toml spe --corner tt --samples 2` (`build/runs/spe_tail_tt`) and compared with the same samples of the CI run.

| Sample | Lock deck data rows, old | Lock deck data rows, new | Lock CPU, old, s | Lock CPU, new, s | Errors at vint 0.50, 0.85, 1.20 V, ps |
|---|---|---|---|---|---|
| tt 1 | 1631, 1625, 1627 | 1510, 1503, 1505 | 42.3 | 33.4 | -6.78, -5.94, -3.98 in both |
| tt 2 | 1653, 1647, 1645 | 1528, 1522, 1521 | 42.0 | 29.7 | -7.10, -5.61, -2.32 in both |

The lock deck has 7.5 % fewer timepoints, and every error is unchanged at the 0.01 ps that the bench prints. The operating point of each lock point takes about ten Newton iterations from its guess, so the transient sets the lock deck's CPU. The guess deck (about 11 s) and the twin oscillator runs (about 44 s) were not changed.

## 7. Sign-off runs

The model bench was run at ss_cold with the bench files of this branch, through `benches/loop_runs.toml`, which adds ss_cold to the sign-off's benches outside CI.

```
PLLBENCH_WORKERS=3 signoff sim benches/loop_runs.toml model --corner ss_cold -j 1 --out build/runs/model_ss_cold
```

Its figures are compared below with the same bench at ss_cold in the CI run of commit eafa227. Every other figure the bench printed (band, fit, loop constants and the lock points' gains, bandwidths and margins) is the same in both runs.

| Figure | CI run | This run | Row limit |
|---|---|---|---|
| bandwidth_mhz | 3.675 | 3.675 | 3 to 5 |
| phase_margin_deg | 66.53 | 66.53 | 55 or more |
| pushing_mhz_per_v | 28.272 | 28.272 | |
| ripple_jitter_pp_ps | 1.9906 | 1.9917 | 3 or less |
| ripple_share_vp_pp_ps | 0.5412 | 0.5349 | |
| ripple_share_output_pp_ps | 0.5924 | 0.5967 | |
| ripple_share_feedback_pp_ps | 0.2189 | 0.2188 | |
| `ripple_all` data rows | 15748 | 14730 | |
| `ripple_all` CPU, s | 364.0 | 282.2 | |
| `push_26` CPU, s | 361.4 | 267.6 | |
| cpu_s | 1180.7 | 899.7 | |

The pushing run is unchanged and took 26 % less CPU here, so most of the drop in `cpu_s` comes from the lighter load on the machine. The random jitter rows have no value at ss_cold, because the noise runs are made at tt alone and `--corner` puts every row at the corner named.

The spe bench was run at tt with its 20 samples, with the bench files of this branch.

```
PLLBENCH_WORKERS=3 signoff sim signoff/ticfold.toml spe --corner tt -j 1 --out build/runs/spe_tt
```

Every sample printed the same lock-point errors as the same sample of the CI run of commit eafa227, to the 0.01 ps printed. The totals over the 20 samples are given below.

| Figure | CI run | This run |
|---|---|---|
| error_ps, 20 samples | -11.80 ps (sample 5) to 10.51 ps (sample 3) | -11.80 ps (sample 5) to 10.51 ps (sample 3) |
| Lock deck data rows | 98522 | 91074 |
| Lock deck CPU, s | 793.2 | 467.8 |
| cpu_s | 2010.4 | 1221.2 |
| cpu_s a sample, s | 92.3 to 107.4 | 42.3 to 78.0 |

The lock deck has 7.6 % fewer timepoints over the 20 samples. The rest of the drop in CPU comes from the lighter load on the machine during this run.

## 8. Step ceiling at ss and ff

The settling run and both step runs were made again at ss and ff with the 40 ps ceiling of the bench and with the 20 ps ceiling that it replaced. The runs used the circuits and `benches/pllbench/closedloop.py` of commit 3e8fdc0, which this branch leaves unchanged. A scratch script outside the repository was run by `signoff sim` as a command bench at one corner (`PLLBENCH_WORKERS=2`, run folders `ceiling_ss` and `ceiling_ff`). It made the loop bench's block runs and rail current run, then the preset settling run at both ceilings side by side, then both step runs at both ceilings from the settled vint and phase error of the 20 ps run. The ceiling was set by replacing the function that writes the runs' `.tran` line.

The settling runs are compared below (schematic and behavioural oscillator).

| Corner | Ceiling | Cycles | Data rows | CPU, s | settle_error_ps | settle_wander_ps | vint, V |
|---|---|---|---|---|---|---|---|
| ss | 20 ps | 200 | 89068 | 378.4 | 1.654 | 0.667 | 0.8846 |
| ss | 40 ps | 200 | 54954 | 255.0 | 1.570 | 0.819 | 0.8847 |
| ff | 20 ps | 200 | 93064 | 389.0 | -6.466 | 0.067 | 0.8687 |
| ff | 40 ps | 200 | 57316 | 257.4 | -6.486 | 0.000 | 0.8688 |

The 20 ps runs repeat the CI run of commit eafa227 (section 2) to the last digit, and the 40 ps runs give the settled error of the CI run of commit e7aadd9 at both corners. The 40 ps ceiling moved the settled error by -0.08 ps at ss and -0.02 ps at ff, and the wander by +0.15 ps and -0.07 ps. At ss the preset run had not come to rest in 200 cycles (section 2), and its wander is the larger at both ceilings.

The step runs are compared below over the 120 cycles that the model comparison reads, both ceilings from vint 0.884615 V and 1.654 ps at ss and from vint 0.868741 V and -6.466 ps at ff.

| Corner | Run | Ceiling | Data rows | CPU, s | vp swing, V | Peak error, ps | Model error, % | Largest move of the response |
|---|---|---|---|---|---|---|---|---|
| ss | Phase step | 20 ps | 55613 | 255.0 | 0.22814 | -201.89 | 2.054 | reference |
| ss | Phase step | 40 ps | 34155 | 176.3 | 0.22895 | -201.86 | 2.033 | 0.44 ps (0.22 % of the peak) |
| ss | Frequency step | 20 ps | 56042 | 237.8 | 0.28564 | 199.14 | 11.976 | reference |
| ss | Frequency step | 40 ps | 34917 | 166.1 | 0.28541 | 199.06 | 11.982 | 0.37 ps (0.19 % of the peak) |
| ff | Phase step | 20 ps | 58350 | 241.0 | 0.27476 | -201.23 | 2.692 | reference |
| ff | Phase step | 40 ps | 35930 | 201.2 | 0.27483 | -201.33 | 2.683 | 0.16 ps (0.08 % of the peak) |
| ff | Frequency step | 20 ps | 58393 | 243.7 | 0.26704 | 134.98 | 6.064 | reference |
| ff | Frequency step | 40 ps | 36159 | 208.3 | 0.26687 | 134.86 | 6.088 | 0.41 ps (0.31 % of the peak) |

The step error rows moved by at most 0.024 percentage points, and the vp swing by at most 0.8 mV. The 40 ps ceiling took 38 % off the timepoints of every run at both corners. Over the four corners the largest move of the settled error is still the +0.47 ps at ss_cold, and of a step response 0.44 ps (0.31 % of its peak at most). The CPU figures were taken with other runs on the machine. ss_cold's step runs were not compared.

## 9. Transistor cycles from a small start

The loop bench compares the model with the transistors on the loop's own response to a small phase error, which the step rows cannot do because their runs use the behavioural oscillator. At tt, `pll_top` runs twenty reference cycles from lock on transistors with the reference moved so that the first comparison is 30 ps late, and twenty with it 30 ps early. Both runs drift together while the oscillator's bias nodes settle after its start, so half the difference of their errors is the loop's response. The model (`model.simulate`, with the bench's own loop constants and the tuning surface about the lock point, as in the step comparison) runs the same pair from the same start, and `small_start_error_pct` is the largest difference over the twenty cycles in percent of the start. The project's row `model_small_start` holds it to at most 10 % at tt. The same comparison runs at ss, ff and ss_cold with `make cycles` (Small-start cycles against the model, section 3).

The runs made at each corner are given below. Every corner keeps the open-loop probes and the start error check of 5 MHz.

| Corner | Runs | Count read from | Sign read from |
|---|---|---|---|
| tt | 30 ps late and early, 20 cycles; 100 ps late and early, stopped 2 ns after the first comparison | the 30 ps runs, 20 counts each | the 100 ps runs |
| ss, ff, ss_cold | 100 ps late and early, 10 cycles | the 100 ps runs | the 100 ps runs |

A 30 ps start does not show the sign of the correction. Part of every first correction does not follow the error's sign, so the early run's vp and vint steps fall short of the floors (10 mV and 1 mV) or go the wrong way. The first corrections of the 30 ps runs are given below, from the loop bench at tt (`loop_tt`, commit fe043b3) and from `make cycles` at the other corners (commit c9e8ff1), transistors. The count was 32 in every run.

| Corner | vp late, mV | vp early, mV | vint late, mV | vint early, mV | Sign |
|---|---|---|---|---|---|
| tt | 45.30 | -12.23 | 2.072 | -0.288 | -1 |
| ss | 55.86 | 3.90 | 1.966 | 0.373 | -1 |
| ff | 45.78 | -21.31 | 2.368 | -0.908 | -1 |
| ss_cold | 64.93 | -3.34 | 2.295 | 0.126 | -1 |

The 100 ps runs at tt read 107.57 mV and -77.65 mV of vp and 4.640 mV and -3.041 mV of vint, so the sign is kept on them. At tt they stop 2 ns after the first comparison, and the count comes from the twenty-cycle runs. At the other corners the ten 100 ps cycles give both, because a twenty-cycle run takes 1.8 times the timepoints of a ten-cycle one (39300 against 21700 at ss_cold).

The loop bench was run at tt with the code of commit fe043b3:

```
PLLBENCH_WORKERS=2 signoff sim signoff/ticfold.toml loop --corner tt --out loop_tt
```

Every row of the bench was met except `model_small_start`, which read 12.31 % against 10 %. The model of this commit carries the oscillator's settled tuning gain, with no fast share or time constant, so it undershoots to -3.27 ps where the transistors undershoot to -6.96 ps, both at cycle 17. The half differences are given below in ps (transistors, and the model).

| Cycle | Transistors | Model | Model less transistors |
|---|---|---|---|
| 0 | +30.00 | +30.00 | +0.00 |
| 1 | +26.97 | +25.83 | -1.14 |
| 2 | +22.79 | +20.52 | -2.27 |
| 3 | +18.48 | +15.44 | -3.04 |
| 4 | +14.33 | +11.08 | -3.25 |
| 5 | +10.56 | +7.54 | -3.02 |
| 6 | +7.19 | +4.73 | -2.46 |
| 7 | +4.24 | +2.56 | -1.68 |
| 8 | +1.69 | +0.91 | -0.78 |
| 9 | -0.47 | -0.34 | +0.13 |
| 10 | -2.26 | -1.27 | +0.99 |
| 11 | -3.73 | -1.95 | +1.78 |
| 12 | -4.87 | -2.44 | +2.43 |
| 13 | -5.72 | -2.78 | +2.94 |
| 14 | -6.34 | -3.01 | +3.33 |
| 15 | -6.74 | -3.16 | +3.58 |
| 16 | -6.93 | -3.24 | +3.69 |
| 17 | -6.96 | -3.27 | +3.69 |
| 18 | -6.85 | -3.27 | +3.58 |
| 19 | -6.65 | -3.23 | +3.42 |

The other figures of the run are given below.

| Figure | Value |
|---|---|
| Start error (worst of the four closed runs) | +0.145 MHz |
| Oscillator cycles per feedback cycle | 32 |
| Correction sign, late and early | +1 |
| Power in lock | 30.472 mW |
| Settled error, wander | -2.465 ps, 0.098 ps |
| Phase step and frequency step, model against transistors | 1.80 %, 7.06 % |
| Reference spur | -61.8 dBc |
| Bench CPU (`cpu_s`) | 3406.0 s |

The four closed runs took 1066.9 s and 1110.0 s (twenty cycles, 38449 and 38331 timepoints) and 112.4 s and 115.7 s (sign runs, 4296 and 4310 timepoints). At the CPU a timepoint of these runs, a ten-cycle pair of about 43400 timepoints would take about 1200 s, so the transistor cycles cost about 1200 CPU-s more at tt than before, with the machine shared by other runs. The other corners cost what they did.

