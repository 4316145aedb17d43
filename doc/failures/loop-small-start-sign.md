# loop: first correction from a 30 ps start reads the wrong sign

The transistor cycles were to start 30 ps late and 30 ps early at every corner, in place of 100 ps, so that the model comparison and the count and sign rows could share one pair of runs. The early run's first correction did not pass: its vint step was -0.288 mV at tt, -0.908 mV at ff, and +0.373 mV and +0.126 mV at ss and ss_cold, against a floor of 1 mV the way that the error asks, and at ss vp rose by 3.90 mV (transistors, `loop` at tt on commit fe043b3 and `make cycles` on commit c9e8ff1). The count was 32 in every run.

Cause. Part of every first correction does not follow the sign of the error. At ss the late and early vp steps were 55.86 mV and +3.90 mV, so about 30 mV is common to both, and about 1.2 mV of vint. From 100 ps the error's own part is three times larger and both steps pass the floors at every corner.

Fix. The sign runs keep their 100 ps start at every corner. At tt they stop 2 ns after the first comparison, and the count is read from the twenty 30 ps cycles of the model comparison. The floors were not lowered.
