.. ------------------------------------------------------------------------------
.. design_review.rst : findings against the plan and their coverage
.. ------------------------------------------------------------------------------

=====================
Ticfold design review
=====================

1. Scope
========

The plan was read against the specification and the locked rows, and worked through concrete
cases at the worst corner before any design started. Each finding below names the failing case,
its severity, the fix taken into the plan, and the bench or run that covers it. A finding whose
covering bench is not built yet says so, and the bench stands in ``signoff/pending``.

Severity high means that a binding row, lock or a mode fails as planned. Medium means that margin
or run time is lost.

2. First review
===============

The table below holds the findings of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The planned varactor gains (Kp plus Ki of 600 MHz/V) need varactors of about 1.5 times the
       secondary capacitance at full swing, so the crossover would fall near 1 MHz.
     - high
     - Both gains are taken from a large-signal run at full swing before the loop constants are
       frozen, and the crossover is restored with R and Cp rather than the pump current.
     - ``osc`` prints ``kp_mhz_per_v`` and ``ki_mhz_per_v`` at the code nearest 4.0 GHz, and ``loop``
       fits its behavioural oscillator to the loaded transistor oscillator at the same corner.
       ``model`` takes both gains at full swing from its own fit at each corner.
   * - R2
     - At the fast corner the thin-oxide varactors see 2.4 V to 3.3 V, and the core pair's
       drain-to-gate voltage passes 5.5 V once the turns ratio is over 1.6.
     - high
     - Varactors are coupled through MIM capacitors and biased from vgate, core and bank are 5 V
       devices, and every device is held inside its rating at both window ends and end codes.
     - ``osc`` prints ``stress_margin_v`` over every rated device of the oscillator and the divider
       input, at codes 0 and 63 and every window point (row ``osc_device_stress``).
   * - R3
     - The feedback divider hung on clk_0 alone delays that phase by about 1.9 ps, which is 1.3
       degrees of quadrature error at typical in every sample.
     - high
     - The TSPC divider takes its own converter on the I latch, with a matching dummy on Q, so six
       converters load the divider equally.
     - ``pll_top`` and the ``osc`` load hold all six converters. The ``divider`` bench, with its
       nominal spacing run, is not built yet.
   * - R4
     - vref from a bandgap tap adds about 2.5 kohm to the filter resistor, moving the crossover
       near 5.2 MHz at typical, and vmid had no driver.
     - high
     - vref is buffered and decoupled below 400 ohm to 25 MHz, vgate is RC-filtered, and vmid is
       driven by the bias cell.
     - The block bench ``benches/bias_ac.sp`` measures the impedance of vref and its rejection at
       20 MHz. It is not yet part of the sign-off configuration, and the model does not take the
       impedance yet.
   * - R5
     - An unloaded oscillator bench misses about 50 MHz of divider pull, so the ten-cycle run would
       start about 100 ps a cycle off lock and could read the wrong correction sign.
     - high
     - ``osc`` is loaded by the divider and its six converters, with vp points around vref. vint for
       the ten cycles is solved on the loaded oscillator, then corrected on the top-level deck that
       the ten cycles run, from that deck's own frequency error and the local Ki.
     - ``osc`` prints ``load_pull_mhz`` against the same code unloaded, and ``loop`` prints
       ``start_error_mhz`` and fails when it exceeds 5 MHz at any corner.
   * - R6
     - Calibrated cold at high supply and run hot at low supply, drift, search residue and pushing
       need more than the tuning window, and lock is lost.
     - high
     - The search keeps the nearer of two codes over a 1024-cycle count window, and the bank step
       and Ki are sized so one code, the residue and the drift fit in half the window.
     - ``make drift`` calibrates each process corner at one temperature end and runs it at the
       other, outside CI, and writes ``doc/drift.md``. The case holds at ff calibrated hot and run
       cold, so it is open in ``signoff/pending``. The logic bench's boundary-count case is not
       built yet.
   * - R7
     - The wake offset through the release flop, clock tree, converter and four TSPC stages is
       0.8 ns to 2 ns, which leaves 10 ps to 16 ps of error at 1 us.
     - high
     - Release is retimed by ref inside ``tspc_div16`` with a preset count, and the detector, pumps
       and hold are enabled only after release.
     - ``relock`` prints bounds on the first comparison error after wake at each corner, and its
       model relock meets the row. The bounds exceed the 0.3 ns budget at every corner (R20), so the
       case stays open as ``wake_first_error`` in ``signoff/pending``.
   * - R8
     - A standby request during the band search keeps a trial code, and after wake the oscillator
       sits beyond the window and never locks.
     - high
     - A band-valid bit gates standby, and loss of lock after wake falls back to a search.
     - The logic bench's case of a standby request before the band is valid, which must wait.
   * - R9
     - A 1 ns start error drives vp out of the pumps' compliance, and a single settling run holds no
       defined frequency step for the model agreement rows.
     - medium
     - The lock rows keep the 1 ns start, and the agreement rows take two runs from lock, a 0.2 ns
       phase step and a 0.5 % frequency step.
     - The settling run in ``loop`` starts 1 ns late, and the two step runs start from lock and are
       compared with the model (rows ``model_phase_step`` and ``model_frequency_step``).
   * - R10
     - CMOS stages at the slow corner move by about 156 ps/V, so the ripple row fails at every corner
       with the converters on the raw rail.
     - high
     - ``clk_rail`` filters the rail of the converters, TSPC and detector, and the signals stay CML
       up to the last stage.
     - ``benches/clk_rail_ac.sp`` measures the rejection at 20 MHz, and ``model`` adds the
       transistor ripple paths into the ripple row at every corner. The row is met since the
       drain tap moved to a shielded supply (R21).
   * - R11
     - A window rule that allowed each pump 10 % off gives 56 ps of static phase error before any
       mismatch.
     - high
     - UP and DN match within 3 % over the window at 1.71 V, with cascoded pumps and replica
       matching, and a reset delay of about 150 ps at the slow corner.
     - The block bench of ``cp`` measures the match over the window, and ``spe`` runs 20 mismatch
       samples at each corner at three lock points.
   * - R12
     - The integral path adds 2.7 % of gain at crossover, so the top of the spread reaches 5.01 MHz
       and the margin falls to 56.5 degrees.
     - high
     - The crossover is centred at 3.9 MHz with the integral share included.
     - ``model`` prints the bandwidth and margin with the integral share at every corner, and the
       spread of its constants (``spread_bandwidth_low_mhz``, ``spread_bandwidth_high_mhz``).
   * - R13
     - Repeating the relock row at every corner inside the model bench, and faults at every corner,
       push sign-off to about 40 minutes.
     - medium
     - Relock gets its own small bench, faults aim at short benches, and each bench's minutes are
       set from measured times.
     - ``relock`` is its own bench, and the three faults are patches aimed at the shortest bench
       that catches each. The CI run of commit 5746bff took 68 minutes, 15 of them for the faults,
       so the case is still open (``ci_time`` in ``signoff/pending``).

3. Second review
================

Three further cases were found by reading the plan and the specification. The table below keeps
them with their state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ripple row takes pushing through the oscillator and delay through the converters, but
       vref and the CML divider run from the raw rail. About 0.4 ps through vref and 1.2 ps through
       the divider's common mode are left out, so the row can read 2.95 ps while the outputs move by
       over 4 ps.
     - high
     - The ripple run applies 20 MHz at vdd with ``clk_rail`` in place and measures the transfer to vp
       through vref and the delay from the divider input to the outputs, and the model adds both.
     - The case holds. ``benches/ripple_paths.sp`` puts 30 mV pp at 20 MHz on vdd with ``clk_rail``
       in place and measures 1.7 mV pp on vp through vref at tt (about 0.1 ps pp at the outputs)
       and 1.04 ps, 1.61 ps and 0.16 ps pp of delay at tt, ss and ff from the divider input to
       clk_0, mostly from the divider's common-mode ripple. The vp figure was taken with the
       20 fF bypass and no varactor load, so it is an upper bound. ``model`` now measures both on
       transistors at every corner and adds them to the ripple row.
   * - S2
     - One noiseless wake run samples one oscillator phase against ref, so the first comparison
       error, which can lie anywhere in a 500 ps span, may read small by luck and the relock row can
       pass where another wake phase fails.
     - high
     - The wake run sweeps the oscillator's start over one 2.0 GHz period against ref at each corner,
       and the model takes the largest early and late errors. The 0.3 ns budget includes the delay
       spread.
     - The case holds. ``benches/tspc_release.sp`` swept the clock phase against the releasing ref
       edge and found first-edge offsets spanning -0.155 ns to +0.295 ns at tt, -0.075 ns to
       +0.375 ns at ss and -0.231 ns to +0.219 ns at ff. ``relock`` sweeps the wake over the
       period at each corner and takes bounds on the early and late errors into the model.
   * - S3
     - The register bus is timed to the internal logic clock, which no port brings out, so a write
       launched from ref can break hold and be captured across two cycles.
     - high
     - The logic clock becomes an output port, the bus setup and hold are specified against it, and
       the flow takes them as its input and output constraints.
     - ``pll_ctrl`` brings out ``clk_logic`` and its bench runs register writes and reads against
       it. The flow that takes the bus constraints is not built yet.

4. Review of the first loop
===========================

The first transistor loop was read as a design review reads it: every netlist, the benches and
their measurement code, and the measured gains, offsets and times. The table below keeps the
findings, their fixes and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - One ``en`` drove bias, pumps and oscillator, so standby collapsed vref, vmid and vgate, and
       vgate was still 80 MHz off one microsecond after wake.
     - high
     - The oscillator has its own enable (``vco_en``). Bias, vref, vmid, vgate and both pumps stay
       on ``en``, which stays high in standby.
     - ``relock`` holds vint for 50 us at 125 C with the bias on and runs the transistor wake from
       the running oscillator. The logic bench checks that ``en`` stays high in standby.
   * - R15
     - Kp of 36.8, 20.5 and 40.9 MHz/V with fixed pumps gave crossovers of 4.4, 2.6 and 4.8 MHz, a
       spread no 3 to 5 MHz window can hold, with the vp pole near 2 fc.
     - high
     - vgate comes from a replica of the varactors' C-V midpoint, the vp group was enlarged, and the
       filter was refitted for a pole at 4 fc.
     - ``model`` prints the bandwidth and margin at every corner from the measured gains, and ``osc``
       prints Kp and Ki.
   * - R16
     - Below 75 MHz/V a 300 ps first error swings vp over 0.3 V, beyond the pumps' matched range,
       and the vp varactor over its rating.
     - high
     - Kp is at least 75 MHz/V at every corner.
     - ``osc`` prints Kp at every corner. ``loop`` prints the vp swing of both step runs and
       ``relock`` the vp swing of the wake.
   * - R17
     - A pump trim read from a vint step measures Ki, while the crossover follows Kp.
     - high
     - No trim is used. The replica bias holds Kp within the spread without one.
     - ``model`` rows at every corner. ``make crossings`` found Kp times Ip spreading by 1.48 over
       the crossings, so the case is open (``signoff/pending``).
   * - R18
     - The settling run ended at -32 ps at tt and ff and -98 ps at ss with no mismatch.
     - high
     - The detector's delay followed the edge rate and swing of its inputs. Each input now passes
       through an identical inverter pair on ``vdd_clk``, and the behavioural feedback edge has
       the reference's edge time.
     - ``loop`` settling run at every corner, and ``spe`` with its mismatch samples.
   * - R19
     - The logic had no edge between the release and the first feedback edge, so enabling the
       detector from the logic gave an 8.2 ns UP pulse or a race.
     - high
     - ``tspc_div16`` derives ``run`` from the retimed release, on the reference's falling edge
       after it, and ``run`` enables the detector and closes hold.
     - ``relock`` wake run swept over one oscillator period, and the logic bench's wake-order checks.
   * - R20
     - The first feedback edge after release was 0.84 ns late at tt and 0.90 ns at ss.
     - high
     - The preset count and a matched delay in the release path cancel the fixed latency.
     - ``relock`` prints bounds on the worst early and late first errors at every corner. The
       first error falls one ps for each ps of oscillator phase and wraps once a period, so four
       phase points bound it to within a quarter period on each side.
   * - R21
     - The ripple shares, with the measured vref and divider common-mode paths, reached 4.65 ps
       at ss, and pushing was not measured.
     - high
     - The secondary's centre tap is fed through an RC, and the divider's common-mode path was
       reduced. Pushing is measured. It was 112, 115 and 77 MHz/V through the primary's centre
       tap on raw vdd, so that tap is now fed by a native follower from a filtered copy of vdd,
       and the coils were scaled to lift the bands back.
     - ``model`` ripple row from transistor transfers at every corner: 1.50, 1.21 and 1.43 ps pp
       at tt, ss and ff with pushing of 19.9, 12.7 and 17.4 MHz/V (CI run of commit f2e7e9f,
       schematic), against 7.65, 7.64 and 5.50 ps pp on raw vdd.
   * - R22
     - The settling run stopped at 200 cycles whatever the error did, and the correction sign was
       a slope that dead pumps also give.
     - high
     - The run goes on until the mean of the last 16 errors is within 2 ps of the 16 before, up to
       a cap. The sign is judged on the steps of vp and vint across the first comparison, which
       must both rise in the late case and both fall in the early one, so each pump is tested.
     - ``loop`` and its tests.
   * - R23
     - The benches waived every cosh overflow, skipped unrated devices and the start-up in the
       stress check, and read frequency without an amplitude check.
     - high
     - No ngspice error is waived, every kit device has a rating from its first sample on, and
       the swing must be above 1.0 V and steady within 2 %.
     - ``osc`` and the tests of the bench code.
   * - R24
     - A wake run from a stopped oscillator cost 6 to 12 minutes, and ``loop`` repeats the block
       benches of ``model``.
     - medium
     - The wake run starts from the running oscillator, and the start-up time comes from its own
       block run inside ``relock``.
     - The CI run prints its own time, and each bench's minutes are set from measured times.

5. Review of the second loop
============================

The second loop was reviewed in the same way, with the crossings run and a timed sign-off on a
clean clone. The table below keeps the findings, their fixes and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - At ss, 1.71 V and -40 C the converters' and divide-by-16's regular-threshold stages need
       about 1.65 V to switch at 2 GHz and ``vdd_clk`` gives 1.47 V, so the feedback clock stops and
       the loop cannot lock.
     - high
     - Both converter inverters and every NMOS of ``tspc_div16`` are low-threshold, with
       low-threshold PMOS in the counter's stacks, so the clock path runs from 1.45 V. A fourth
       sign-off corner ``ss_cold`` (ss, 1.71 V, -40 C, low passives) holds every row that names no
       corners.
     - Every row that names no corners runs at ``ss_cold`` in ``signoff/ticfold.toml``. A loop bench
       run at ``ss_cold`` on the final circuits (``build/runs/top2_loop_ss_cold``, schematic) found
       a feedback delay of 233.4 ps, settled to 8.37 ps and met every loop row. The CI run of commit
       e7aadd9 met every row at ``ss_cold``: the loop settled to 8.84 ps, the ten cycles started
       0.07 MHz off and counted 32, and relock read 0.58 ps.
   * - R26
     - ff calibrated at 125 C and 1.71 V and run at -40 C and 1.89 V needs vint 15 MHz below the
       window, because the integral curve is flat at low vint.
     - high
     - The integral varactor is split into two groups, one biased at vgate and a smaller one at
       ``vlow`` (three quarters of the tail mirror's gate, about 0.45 V below vgate), so the curve
       is near linear over the window.
     - ``make drift``: every process corner in both directions stays inside the window with at
       least 15.5 MHz to spare (``doc/drift.md``, schematic).
   * - R27
     - The model took Ki as the chord over the window, while the local slope at the centre code
       ran from about 43 to 130 MHz/V, so margin at the steep end was overstated.
     - high
     - ``model`` takes bandwidth and margin at lock points vint 0.50, 0.85 and 1.20 V, each with the
       local Kp and Ki of the fitted surface, and prints the worst with its lock point. The
       bandwidth's worst is the crossover nearest either limit.
     - ``model`` and ``bandwidth`` rows at the four corners, and the tests of the worst pick. At ff
       the margin at vint 1.20 V read 53.1 degrees on the split varactor with a 500 uA integral
       pump, and 58.0 degrees after the pump was cut to 375 uA (bench runs, schematic).
   * - R28
     - Device stress was checked with vp from 0.70 V to 1.10 V only, while the lock transient drives
       vp from 0.68 V to 1.6 V.
     - high
     - The end codes also run from rest with vp at 0 V and at vdd, the whole range that the pump's
       output stages can drive.
     - ``osc`` stress margin, which takes these runs. At tt the least margin stays 0.142 V, on a
       bank switch, and the vp varactor sees at most 1.58 V.
   * - R29
     - The hold PMOS took its gate from ``vdd_clk``, so at vint 1.20 V it was off by only 0.28 V at
       125 C. On wake out_i sat at vmid while vint did not.
     - high
     - ``hold`` is level-shifted to vdd inside the filter, so both hold devices are off by at least
       0.50 V over the window at 1.71 V. In standby a follower of vint holds out_i, so the step of
       vint when hold ends fell from about 3 mV to under 1 mV.
     - ``relock`` prints the droop at vint 0.50 V, the lock point and 1.20 V, and the vint step at
       both window ends, and takes the worst. In the CI run of commit e7aadd9 the worst droop in
       50 us at 125 C read 1.77, 1.59, 1.985 and 1.987 mV at tt, ss, ff and ``ss_cold``, against
       the plan's 2 mV, and the first error after wake stayed inside 300 ps at every corner.
   * - R30
     - The model released the divider one reference edge after start-up (first comparison near
       48 ns), while the logic's synchroniser, wake wait and retiming put it near 150 ns.
     - medium
     - The model reads the synchroniser depth, the wake wait and the logic clock's division from
       ``pll_ctrl.sv`` and releases at 152 ns, with the first comparison at 160 ns. It fails if the
       oscillator's start-up exceeds the wait.
     - ``relock`` model run, and the tests of the timeline reader, which fail on a missing constant.
   * - R31
     - The whole sign-off took 93 minutes on eight cores at three corners, and the fourth corner,
       the drawn divider and the flow still had to fit in CI's 120 minutes.
     - high
     - Every bench prints its CPU seconds. Faults point at short block benches with rows of the
       project's own (detector offset, 18 CPU-s a corner, and the model's bandwidth without its
       noise and ripple runs, at tt). CI starts every bench job at once, and the benches' ngspice
       runs share one slot a core by priority, the loop bench first, so each run no longer shares
       its core with two others. The oscillator runs between the end codes start from a kick
       sized to their swing and stop at 3.5 ns, and the settling and step runs take a 40 ps step
       ceiling, each against a convergence run.
     - The CI run of commit e7aadd9 took 72 minutes at four corners (spec 68, faults 3) and met
       every built row at every corner. The command benches took 31461 CPU-s, 37 % of it in the
       loop bench. The 60-minute aim is not met, so ``ci_time`` stays in ``signoff/pending``.
   * - R32
     - Kp spreads from 81 to 116 MHz/V over the crossings while ``Ip * R`` tracks, so a crossover of
       4.49 MHz at tt leaves the fast end near 5 MHz.
     - medium
     - The proportional pump was raised to 611 uA and the filter resistor cut to 12.8 kohm, which
       lifted the pole and centred the crossover range of the lock points on the window rather
       than tt's centre point alone. The integral pump is 375 uA, so the zero stays well under the crossover at vint
       1.20 V, where the local Ki is steepest.
     - ``model`` and ``bandwidth`` rows at the four corners.
   * - R33
     - The ten transistor cycles started 6.7 MHz off at tt and 10.1 MHz at ff, and nothing checked
       it.
     - medium
     - Two short probes of the top-level deck give its own slope, and one correction of vint
       follows. The bench fails past 5 MHz.
     - ``loop`` prints ``start_error_mhz`` at every corner (0.29 MHz at tt, bench run) and fails
       past 5 MHz.

6. Review of the four-corner loop
=================================

The loop that locked at tt, ss, ff and ``ss_cold`` was reviewed against its transistor runs: the
oscillator's response in time to its tuning inputs, the wake at the corners and crossings, and the
spread of the bandwidth over the crossings. The table below keeps the findings, their fixes and
what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The varactors' coupled sides sat on 240 kohm, so the tuning gain was a doublet. At tt a vp
       step read 63 MHz/V within 3 ns and 111 MHz/V at 490 ns, a time constant near 160 ns, and a
       loop-gain calculation put the crossover at 2.8 MHz to 3.2 MHz and the margin at 51 to 58
       degrees with the doublets that the runs allowed. Twenty transistor cycles from a 30 ps start
       undershot to -7.0 ps, where the settled-gain model undershot to -3.3 ps (12.3 % of the
       start).
     - high
     - The coupled nodes return through 3.7 kohm to vgl, a buffered copy of vgate, the second
       integral group to its own buffer and the vp group to vph, 0.87 of vgl, so vref lies at the
       start of the plateau of the large-signal Kp. The doublet's time constant fell to 4 ns to
       10 ns, leaving at least 0.97 of the settled gain at 4 MHz. Each corner's twin pairs give
       the fast share and time constant of vp and vint, which the model and ``osc_behav`` carry.
       The filter resistor was then 12.0 kohm.
     - The ``model`` rows at the four corners, with the response printed. ``make tuning_steps``
       checks the twin pairs against long transistor steps at tt and ``ss_cold`` (Tuning
       response of the oscillator). The ``loop`` bench compares twenty transistor cycles from a
       30 ps start with the model at tt (row ``model_small_start``, at most 10 %), and ``make
       cycles`` at ss, ff and ``ss_cold`` (Small-start cycles against the model). At tt the loop bench read 7.03 % in the CI run of commit 72122ce, and the bandwidth bench read 3.30 MHz to 4.45 MHz and at least 57.6 degrees at the four corners and four crossings, with 4.02 MHz at tt's centre lock point (commit 45cc9a1, model fed by schematic runs). ``make cycles`` has not been run again on the rebuilt oscillator.
   * - R35
     - At ff, 1.71 V, 125 C and low passives the transistor wake's first comparisons read -985 ps
       and -1235 ps, two 2.0 GHz periods off, and vp swung 0.8 V on transistors and 1.8 V in the
       model. The release's matched delay used regular-threshold PMOS, where the counter path uses
       low-threshold ones.
     - high
     - Each stage of the matched delay copies the devices and stack of the path it stands for.
       ``relock`` measures the proportional pump at its corner and fails where the transistor
       wake's or the model's vp swing leaves the range in which UP and DN differ by at most 3 %,
       and prints both swings.
     - ``tspc_release`` at the four corners and the four crossings, whose first-error windows lie
       within -0.264 ns to +0.268 ns, and ``relock`` in the crossings run (Block benches at the
       crossings). The matched delay is met in ``tspc_release``. In the relock bench at 125 C the pumps' matched range reaches +411 mV at ``ss_cold`` and the swing 384 mV with the filter of commit 45cc9a1, but the first-error window at ``ss_cold`` read -196 ps to +320 ps, because the release at ss and 125 C came about 60 ps late. The release line now copies each path with its load (commit b47492d), which brought the spread of the window centres from about 84 ps to about 50 ps, and the windows to -303.0 ps to +212.8 ps at tt, -304.8 ps to +210.6 ps at ff, -276.5 ps to +286.0 ps at ss and -273.3 ps to +289.2 ps at ``ss_cold`` (scratch phase searches at 125 C). The early ends at tt and ff are not decided within the budget, which ``signoff/pending`` keeps. Finer scratch searches on the circuits of commit 2a42c2e put tt inside the budget (-294.1 ps at worst) and the early end at ff between -303.0 ps and -299.2 ps, and the phase search now halves its bracket down to 4 ps. A faster polarity stage and two clock buffers at the divider's input were tried and not kept (failure note: first comparison late at ss and 125 C).
   * - R36
     - At ff, 1.89 V, -40 C and high passives the model read 5.123 MHz at vint 1.20 V. The
       crossings run took Kp times a pump current measured on an ideal bias and left R out, and
       nothing ran the model at a crossing.
     - high
     - The crossings run takes the spread as ``Ip * R * Kp``, with the bias cell's current and the
       local Kp at the lock point, and runs ``bandwidth`` and ``relock`` at every crossing. The
       vp group's bias on vph brings ff with high resistors onto the plateau of Kp (the note on
       Kp and the resistor corner).
     - ``make crossings`` (Block benches at the crossings). ``Ip * R * Kp`` spreads by 1.318, with Kp at crossover, and bandwidth and margin meet their rows at every crossing.
   * - R37
     - At ff, 1.89 V, 125 C and high passives ``relock`` stopped before its runs, because its
       lock-point search did not settle on a code in three rounds.
     - medium
     - The wake's code is the one that the logic's band search keeps at vmid and vref, a search
       that always ends, and vint is then solved at that code. The bench fails with its reason
       where 4.0 GHz lies outside the window at the code.
     - ``relock`` at that crossing in the crossings run. The search settled at every crossing in the crossings run of commit df7cc44. At ff, 1.89 V, 125 C and high passives the bench then stopped on its start drift reader, and with the 200 ns start run it read 3.617 ps (commit 52b0b5f). On the circuits of commit 2a42c2e a scratch start run there still moved by +1.006 MHz/us at its end, so the case stays in ``signoff/pending``.
   * - R38
     - Standby droop read 1.985 mV at ff and 1.987 mV at ``ss_cold`` against the plan's 2 mV,
       after the split varactor's well grew by 28 %. ``lpf_hold`` read 0.28 mV to 0.39 mV, because
       it had no varactor well and drove hold at vdd.
     - medium
     - The integral capacitor is nine 1.8 pF units (16.2 pF). ``lpf_hold`` carries both well
       diodes of the oscillator and takes hold at ``vdd_clk`` level with the pumps on.
     - ``relock`` droop at vint 0.50 V, the lock point and 1.20 V at the four corners, and
       ``lpf_hold`` in the crossings run (at most 1.403 mV at 125 C). The relock bench read a worst droop of 1.20 mV at tt, 1.34 mV at ff and 1.36 mV at ``ss_cold`` (commits df7cc44 and 45cc9a1).
   * - R39
     - The margin at ff, 58.0 degrees at vint 1.20 V, rested on a one-sided slope of a quadratic
       through three points.
     - medium
     - Each lock point's Ki comes from a central difference of two oscillator runs 50 mV either
       side of it, and its Kp from the fitted surface scaled by the twin pair's settled gain over
       the surface's own slope at the lock point.
     - The ``model`` and ``bandwidth`` lock points at every corner and crossing.
   * - R40
     - On wake ``vco_en`` loaded ``ib_vco`` through the tail-gate switch, and vlow hung on it
       through 400 kohm, a dip estimated at 5 mV to 30 mV that no bench printed.
     - medium
     - vlow comes from its own buffer on a divider of vgl, which the enable does not load.
     - The ``vco_enable`` deck (``benches/vco_enable.toml``, outside CI) prints vlow and the
       frequency through the first microsecond. At tt and 27 C vlow moved by at most 2.9 mV and
       was back within 0.5 mV by 60 ns, against 27 mV before (commit 46fb8d9, schematic, before
       the vp group moved to vph).
   * - R41
     - The oscillator drifted after every start as its bias nodes settled, 5.7 MHz over the first
       microsecond at tt and still 2.7 MHz/us, and a loop fed with that drift erred by up to 7.7 ps
       from 1 us to 2 us after wake, while the relock model started the oscillator settled.
     - high
     - The coupled nodes settle within tens of ns on vgl. For about 90 ns after the enable a PMOS
       ties ct_ref and ct_g to vdd, and the secondary's tap sits on 9.0 kohm and 52 pF, so it
       stops rising soon after the bypass opens. ``relock`` runs the oscillator from standby at
       125 C for 200 ns after the enable, refuses a run whose frequency or slow bias nodes still
       move over its last 50 ns, and feeds the measured frequency after start into its model.
     - ``relock`` at the four corners and the crossings. At 125 C the drift from release to 2 us read under 0.1 MHz at tt, ff and ``ss_cold`` (150 ns runs, commits df7cc44 and 45cc9a1) and at ss (+0.094 MHz at release, 200 ns run, commit 52b0b5f). At ff, 1.71 V, 125 C and low passives ct_g still rose by 5.6 mV/us at the end of the run, so the tap moved from 18.5 kohm and 26 pF to 9.0 kohm and 52 pF, and its bypass switch from 20 um to 80 um, after which the start runs of commit 2a42c2e settled at the four corners and at ff_hot_low and ss_cold_rc_high (scratch runs of relock's start reader at 125 C).

7. Findings of the project's own runs
=====================================

The table below holds faults that the project's own runs found outside the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - After a 50 us supply ramp 19 of 80 mismatch samples stayed in the bias's low state (vref
       near 0.47 V), because the start-up let go at about the level of that state.
     - high
     - The start-up releases on the current in R1, through a small comparator whose trip point is
       about half the normal drop across R1, and is off once the core has started.
     - ``bias_ramp`` row, 20 samples at the four corners, from a 1 us and a 50 us ramp.
   * - B2
     - The first correction of the ten-cycle run started 100 ps early read a vint step of
       -0.891 mV at ss, under the sign reader's 1 mV floor, because the window after the step
       opened while the pumps' charge was still landing (CI run of commit 72122ce).
     - medium
     - The window after the step opens 1.0 ns after the later edge of the first comparison, and
       the sign-only runs last 2.5 ns past that edge. The floors are unchanged.
     - ``lock_sign`` at the four corners. The loop bench at ss read -1.055 mV early and
       +2.340 mV late, sign +1 (commit 52b0b5f, schematic).
   * - B3
     - The relock bench's run from standby at ss and 125 C ended while the frequency still settled
       after the wake bypass had opened, and its 30 ns tail gave the slope a spread of about
       0.69 MHz/us against the reader's 1 MHz/us, so the bench stopped before its wake runs.
     - medium
     - The run lasts 200 ns with a 50 ns tail, and gives relock its start-up time as well.
     - ``standby_relock`` at the four corners and the crossings. At ss the relock bench read
       4.825 ps (commit 52b0b5f, schematic).
   * - B4
     - No document named the drive of ``ref``, whose edge at the pin moves the static phase error.
     - medium
     - The README names the benches' drive, 50 ps edges through 200 ohm.
     - The datasheet's pin table, when written.
   * - B5
     - At ss, 1.71 V, 125 C, low passives the divide-by-16 on ``clk_rail`` counted 17, since x1
       did not fall on the weak counter clock.
     - high
     - Stage 1's clocked stack is 1.4 um.
     - ``divider_count`` rows at ss and ``ss_cold``, 125 C; 20 samples at ss by
       ``make divider_mismatch``.
   * - B6
     - At ff vp on its filter carried 100 mV pp of the oscillator's second harmonic, which raised
       Kp 38 % over the model's ideal-source gain and put the crossover near 5.3 MHz.
     - high
     - 1.1 pF beside the vp varactor and a 1.22 mA proportional pump. The model takes Kp and Ki
       with vp and vint loaded.
     - ``loop_bandwidth`` and ``phase_margin`` on the loaded gains, and ``tuning_gain_load``.
   * - B7
     - The transistor loop at ff ran up to 14 % faster than the loaded-gain model, near 5.2 MHz.
     - medium
     - R is 5.33 kohm.
     - ``loop_bandwidth_hot`` and ``phase_margin_hot``, and the rows of ``make cycles`` at ff and
       ``ff_hot``.
