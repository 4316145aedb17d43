# model: small-start response slower on transistors than in the model

The `loop` bench runs twenty transistor cycles from lock at tt, 30 ps late and 30 ps early, and compares half their difference with the model's run from the same start. In the run of commit fe043b3 the transistors undershot to -6.96 ps at cycle 17 and the model to -3.27 ps, and the largest difference was 12.31 % of the start against the 10 % of the row `model_small_start`. `make cycles` on commit c9e8ff1 read 18.55 % at ss, 28.07 % at ff and 12.45 % at ss_cold, where the transistor undershoot had not bottomed by cycle 19.

Cause. The varactors' coupled sides are biased through 240 kohm, so a step of vp or vint reaches the oscillator only in part at once and in full after the bias node's time constant (about 160 ns at tt). The model takes the settled tuning gain alone, so its loop corrects faster than the transistor loop and undershoots less. The step rows cannot see this, because their transistor runs use the behavioural oscillator on the same settled gain.

Fix. Not made on this branch. The model is to carry the oscillator's tuning response in time (fast share and time constant of each tuning input, measured on transistors at each corner), and `small_start_error_pct` takes it without change, because the comparison calls `model.simulate` with the bench's own parameter set.
