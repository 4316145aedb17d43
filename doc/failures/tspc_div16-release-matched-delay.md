# tspc_div16: matched delay of other devices than the paths it matches

The release samples armed_b on the falling clk edge delayed by a line that stands for the ref-to-armed_b delay, the sampling flop's setup and the clk-to-fb delay. The line was seven inverters of low-threshold NMOS and regular PMOS at 0.15 um. The clk-to-fb path, about 60 % of the delay, falls through stage 8's stack of two low-threshold NMOS and rises through the output gate's low-threshold PMOS at 0.35 um, and the regular PMOS of the line is slower than that device when cold. The window of first errors therefore moved early at -40 C, and the release bench put its centre 57 ps early at `ss_cold` against 2 ps early at ff, 1.71 V and 125 C. Its early extreme at `ss_cold`, -0.307 ns, missed the 0.3 ns budget.

## Fix

Each stage of the line is now a copy of the devices and stack of the path that it stands for. The copies, in order from clk, are listed below.

| Stage | Stands for | Timed edge |
|---|---|---|
| 1 | setup of the sampling flop | rise through two regular PMOS, 3 um each |
| 2 | ref to armed_b | fall through three low-threshold NMOS, 1.4 um each |
| 3 | polarity | rise through a low-threshold PMOS, 1.95 um at 0.35 um |
| 4 | clk to x8 | fall through two low-threshold NMOS, 1.4 um each |
| 5 | x8 to fb | rise through a low-threshold PMOS, 6 um at 0.35 um |

The pull-up of stage 4 is not on the timed edge, and its width (2.2 um) trims the line through its load on stage 3. At 3 um the window sat about 10 ps early at every corner. The line draws about 0.1 mW more than the inverters at tt.

## Runs

The release bench now sweeps 21 clk phases over one period and halves the bracket of the wrap seven times, so its offsets are the window's extremes to within 0.2 ps of phase. The table gives the bench with the old line (a copy of commit 3e8fdc0 with the bench of commit 0391292) and with the new line (commit 0391292), schematic, from `signoff sim benches/crossings.toml tspc_release`.

| Corner | Old line, ns | New line, ns | TSPC power, new, mW |
|---|---|---|---|
| tt | -0.264 to +0.236 | -0.254 to +0.246 | 0.638 |
| ss | | -0.232 to +0.268 | 0.574 |
| ff | -0.280 to +0.220 | -0.261 to +0.239 | 0.702 |
| ss_cold | -0.307 to +0.193 | -0.242 to +0.258 | 0.475 |
| ff_hot_low | -0.252 to +0.248 | -0.264 to +0.236 | 0.682 |
| ff_rc_high | | -0.261 to +0.239 | 0.702 |
| ss_rc_low | | -0.232 to +0.268 | 0.574 |
| ss_cold_rc_high | | -0.242 to +0.258 | 0.475 |

The divide-by-16 counts 16 clk cycles at every corner, `ss_cold` at 1.45 V and -40 C among them. The window centre now lies between -14 ps and +18 ps, where the old line spread it from -57 ps to -2 ps over the four corners run. The crossings with high or low passives give the same windows as their process and temperature, since the divider has no resistor or capacitor of the kit.

The line was rebuilt again once the relock bench showed the release late at ss and 125 C (the note on the late first comparison at ss and 125 C), so the stages above describe the line of that time.
