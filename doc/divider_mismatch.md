# Divider count under mismatch

The divide-by-16 on `clk_rail` is counted over thirteen fb cycles by `benches/divider_count.sp`. The sign-off holds the count and the rail margin at ss and `ss_cold`, both at 1.71 V and 125 C, without mismatch (rows `divider_count` and `divider_rail_margin` in `signoff/ticfold.toml`). The count under mismatch, 20 fixed-seed samples at ss, is a sweep of 20 runs of 130 ns of the whole clock path, about 5600 CPU-s of a sign-off, so it runs outside CI:

    make divider_mismatch

That target runs the sign-off's own bench and deck with `benches/divider_mismatch.toml`, which holds the row `divider_count_mismatch` (32 in every sample), and keeps the log in `build/runs/divider_mismatch.log`.

## Recorded run

The last run of the 20 samples was the row's own in the CI run of commit 606972e (schematic), before the row moved here. Every sample counted 32 oscillator cycles per fb cycle in each of its thirteen cycles. The same run gave, without mismatch at 125 C, a count of 32 with a vdd_clk margin of 70.6 mV at ss and 56.1 mV at `ss_cold`.
