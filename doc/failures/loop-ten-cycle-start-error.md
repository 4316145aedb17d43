# loop: ten transistor cycles started off lock

The ten transistor cycles of `loop` took their vint from the tuning surface fitted to the loaded oscillator of the model's block runs. On `pll_top` the oscillator then ran 6.7 MHz slow at tt (54 ps a reference cycle), while finding R5 of the design review has the run start within 5 MHz. Nothing checked it. The loop bench run of commit 2942ceb at tt read the start error as -6.697 MHz over the cycles from 8 ns to the release at 10 ns, with vint at 0.8225 V.

The fit's oscillator and the top-level deck differ in more than the divider load. The open-loop probe at tt showed the following:

- vp starts at its `.ic` of 0.90 V and falls to 0.875 V within 2 ns of the kick, then creeps back toward vref by about 0.8 mV a ns. This alone costs about 2.7 MHz at the Kp of 107 MHz/V.
- vint falls 2 mV below its `.ic` as the varactors' coupled nodes take their share of charge.
- The start error moves with vint by 121 MHz/V to 131 MHz/V on this deck, while the fit gives a local Ki of 82 MHz/V there and a full-swing Ki of 89 MHz/V. A Newton step with the full-swing Ki moved the error from -6.69 MHz to +3.20 MHz, and a second one to -1.93 MHz.

The rest of the offset was not traced to a single cause.

vint is now corrected on the top-level deck itself. Two short probes, which stop at the release, run at the fit's vint and 40 mV toward vmid and give the deck's own slope. One Newton step then moves vint, and a full probe at the new vint reads the start error again with the natural first comparison. A further step is taken with the two probes nearest the target only when the error is still over 1 MHz, at most twice in all. The late and early runs start from the corrected vint. The bench prints the start error of both runs as `start_error_mhz`, and the error at the fit's vint as `fit_start_error_mhz`, and it fails when `start_error_mhz` exceeds 5 MHz.

The loop bench at tt (commit d4291e2, schematic) ran the probes in the table below.

| Probe | Length | vint | Start error |
|---|---|---|---|
| 0 | to release | 0.8225 V | -6.695 MHz |
| 1 | to release | 0.8625 V | -1.851 MHz |
| 2 | full | 0.8778 V | +0.288 MHz |

Both closed runs started +0.288 MHz off, against -6.697 MHz before. The count stayed at 32 and the correction sign at +1 in both runs, and the power in lock read 27.593 mW against 27.604 mW. The late run's error fell from +100 ps to -30.7 ps over the ten cycles, where before it fell only to +34.8 ps, because the start no longer adds 54 ps a cycle. The probes cost 200 CPU-s against 103 CPU-s for the single probe before. Only tt was run with the correction.
