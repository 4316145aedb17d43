# Static phase error: time step of the lock deck

## 1. Setting

The spe bench reads each lock point's static error from the integral pump's net charge in the two cycles on either side of a 40 ps reference shift. That charge is the small difference of two pump pulses, so it is sensitive to how the transient steps across the pulse edges. The lock deck runs with a 40 ps step ceiling and trtol=1 (`LOCK_STEP` and `LOCK_TRTOL` in `benches/spe.py`). Until this change it ran with trtol=7, the ngspice default.

## 2. Convergence run

The run below was made at commit bf3c39d with `benches/spe_step.toml`, whose bench calls `benches/spe.py --compare` with eight settings. Each sample runs its twin oscillator runs and its guess deck once, then the lock deck at every setting from the same guesses, so that only the stepping differs. The first setting, a 2 ps ceiling with trtol=1, is the reference.

```
PLLBENCH_WORKERS=1 signoff sim benches/spe_step.toml spe_step --corner tt --out build/runs/spe_step_tt -j 1
```

The run covers tt samples 1 and 2 (seeds 1 and 2) and the three lock points (vint 0.50, 0.85 and 1.20 V). Other corners were not run.

## 3. Results

The table below gives, for each setting, the largest move of a lock point's error from the reference, with its sign, and the CPU time of the lock deck alone.

| Ceiling, ps | trtol | Move, sample 1, ps | Move, sample 2, ps | Lock deck CPU, sample 1, s | Lock deck CPU, sample 2, s |
|---|---|---|---|---|---|
| 2  | 1 | reference | reference | 224.1 | 214.1 |
| 40 | 7 | 0.515     | 5.935     | 24.8  | 22.6  |
| 20 | 7 | 0.367     | -0.338    | 34.9  | 35.0  |
| 10 | 7 | -0.150    | -0.077    | 58.4  | 63.1  |
| 40 | 1 | -0.328    | -0.134    | 23.2  | 27.8  |
| 20 | 1 | 0.195     | -0.122    | 37.8  | 36.2  |
| 10 | 1 | -0.029    | 0.049     | 61.2  | 42.8  |
| 5  | 1 | -0.093    | -0.021    | 106.0 | 77.0  |

The errors of the reference and of the chosen setting at each lock point are given below.

| Sample | Setting | vint 0.50 V, ps | vint 0.85 V, ps | vint 1.20 V, ps |
|---|---|---|---|---|
| 1 | 2 ps, trtol=1  | 3.587  | 6.636 | 7.517 |
| 1 | 40 ps, trtol=1 | 3.434  | 6.308 | 7.501 |
| 2 | 2 ps, trtol=1  | -0.838 | 1.885 | 2.972 |
| 2 | 40 ps, trtol=1 | -0.819 | 1.751 | 3.022 |

The 5 ps and 10 ps runs with trtol=1 stay within 0.1 ps of the reference, so the reference itself has converged to about that. trtol sets the error at this ceiling, and the ceiling hardly matters once trtol is 1. The cheapest setting under 1 ps at both samples is the 40 ps ceiling with trtol=1, at about the CPU time of the old setting. The old setting moved sample 2 at vint 1.20 V by 5.9 ps.

## 4. Sign-off samples

With the new setting, `PLLBENCH_WORKERS=1 signoff sim signoff/ticfold.toml spe --corner tt -j 2 --out build/runs/spe_tt_final` ran the 20 samples of the static phase error row at tt with the bench and circuit files of commit 65ab4fe, the bias start-up change included. The row was met, with the figures below. The ss and ff samples were not run again.

| Figure | Value |
|---|---|
| Static phase error, 20 samples | -13.59 ps (sample 17) to 10.15 ps |
| CPU a sample | 55.4 s to 82.5 s |
| CPU of the 20 samples | 1331 s |
