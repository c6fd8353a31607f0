Design review of the plan
=========================

The plan was read against the specification before any circuit was drawn, and concrete cases were worked
out from the difference equations of the loop. No circuit was simulated for this table. Each finding
below was fixed in the plan before design work started. The last column names the test or run that
covers it now, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The summing nodes had no common-mode anchor. With every pair of signal plates shorted in the
       transfer phase, the summing node follows the output through CA as the CMFB lifts it to VDD/2, and
       ends near 0.6 V instead of vcmi (0.3 V). At 1.08 V, ss, -20 C the PMOS tail then has no headroom.
     - serious
     - Only the input capacitors short their signal plates. Cfb, C2 and CQ switch theirs to vcmo in their
       other phase, which pulls each summing node back to vcmi within 115 and 29 clocks.
     - step_a and step_b print both summing-node common modes against vcmi at the end of the record
       (figures sum1_cm_error_mv and sum2_cm_error_mv), held by rows of the project's own configuration.
   * - R2
     - The filter has no DC operating point. Every feedback path is a capacitor, so a 1 mV offset rails
       both integrators at the start of a mismatch run, and the railed start takes 7.8 ms to decay.
     - serious
     - Analog reset from rst_n through kit cells: summing nodes to vcmi, OTA outputs to vcmo, cmfb to vbcm.
       No switch across CA or CB. Every bench holds rst_n low through the operating point.
     - Every transient bench starts from reset with clk low (benches/filter_fixture.spice). The startup
       bench prints the output common mode's settling after reset release.
   * - R3
     - A second-order step fit misreads the whole chain. The prefilter pole lasts 20 to 60 clocks of the
       record, so a perfect filter reads 259 to 260 Hz and 0.22 to 0.24 dB low in range A.
     - serious
     - The fit is an output-error least-squares fit of the whole chain, a second-order section behind a
       first-order pole, started from the reset state.
     - tests/test_measure_stepfit.py: the exact 250 Hz loop behind 5.1 kHz and 3.35 kHz poles within
       0.1 % and 0.01 dB, and the one-pole 3.15 kHz case.
   * - R4
     - One sign-off run did not fit in 30 minutes on 8 cores (about 74 T with long offset and ripple
       runs).
     - serious
     - Offsets come from short runs (error charge per clock over about 30 clocks). Ripple starts from
       reset and settles in 0.5 ms. Faults aim at short benches.
     - T and the wall time of the CI run are measured and recorded in the README.
   * - R5
     - The settling window is shorter than budgeted: 3.55 to 3.6 us of a 3.906 us half period are left.
     - moderate
     - Non-overlap 20 to 150 ns, settling to 0.01 % within 3.5 us at ss_cold.
     - The phases bench (non-overlap at each corner) and the settle bench (each OTA at each corner).
   * - R6
     - Reset and the latch-based clock gate can make a runt pulse or an unknown clock.
     - moderate
     - rst_n acts only through the gate's enable, cleared asynchronously and released synchronously.
       Benches start with clk low and rst_n low for at least one period.
     - The phases bench through d_cosim. The divider bench (rows divider_bench and divider_reset)
       judges every clkf pulse against its own reference with resets asserted and released in both
       clk phases, and samples clkf for unknowns from time zero.

A second reading of the plan against the specification found the case below. Its first fix, a second
run of each sample without ripple, could not run (see the design notes) and was replaced.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ripple bench would read the mismatch offset still settling after reset as ripple. After
       release the output moves to its offset with the filter's own response (about exp(-1111 t)), so
       79 % of it is still to come at 0.5 ms, and over a 3 ms window the tail has a 1 kHz part of about
       0.09 times the offset. A 2.2 mV offset would then read 40 dB with no ripple at all, and a tail in
       opposite phase could hide a real miss.
     - serious
     - One run a sample, 0.5 ms after release and then the 3 ms window, as planned, so the CPU budget
       is unchanged. The 1 kHz fit carries the filter's own settling response from release,
       exp(-sigma t) (a cos(wd t) + b sin(wd t)) with sigma = wd = 2 pi 250 Hz / sqrt 2, beside the
       sine, a constant and a slope, so the tail is fitted out rather than read as ripple.
     - benches/ripple.sp, and tests/test_measure_ripple.py: with no ripple and a 2.2 mV tail the fit
       reads under 2 uV (a constant and slope alone read about 34 uV); 150 uV of ripple under a 1 mV
       tail of either sign reads 150 uV within 1 % and misses 46 dB; a corner 1 % off still reads
       within 2 %. The ripple runs of 2026-12-24 (signoff sim, schematic, 2 samples a corner) read
       66.8, 69.2 and 63.2 dB at worst at tt, ss_cold and ff_hot.

Review of the first landing
===========================

The whole filter on transistors was read again after it had landed: its netlists and benches, the
waveforms of a range A step at tt, the operating points of both amplifiers at every corner and at the
fast-hot crossing at 1.08 V, 64-clock profiles of the step bench, and the README tried as a new user
would. Each finding is fixed at its cause. The last column names the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F0
     - The whole-filter transient was slow and fragile. T was 27 min against 5, and CI took 72 to 98 min
       of its 120. 81 % of the time points sat in the 150 ns after each clock edge, in the phase
       generator's transitions, where every abort examined was a Newton failure.
     - serious
     - A new open-loop phase generator (cells/aalf_phases.spice) whose delays are chains of weak
       inverters, each into a 150 fF unit, so no stage ever sees a slow ramp. The whole-filter benches
       then run at gear, reltol 1e-3, with xtrtol restored to 7. See the design notes for the ramp
       generators that were tried first and stalled.
     - T and the CI time in the README; run_time stays on signoff/pending until both aims are met.
   * - F0a
     - 4 of 398 clkf rising edges came 46.5 ns late in the step runs, which shortened those p1 phases.
     - moderate
     - Cause: nothing reactive loaded the bench clock, so the solver stepped over the 5 ns clock edge in
       one step and the divider's input bridge saw it only at the step's end. The fixture now loads clk,
       rst_n and range_sel with 20 fF of wire and pin capacitance.
     - Rows p1_width_a and p1_width_b: the shortest p1 pulse of every step record, every corner.
   * - F1
     - Reset fought the references. With the outputs tied to vcmo and cmfb forced to vbcm, about
       0.17 uA flowed into the ladder, vcmo sat 80 mV high through reset, and the summing nodes sat
       -37 mV from vcmi 0.1 ms after release.
     - serious
     - In reset each CMFB ties its outputs to a divider of its own (40 kOhm Thevenin, drawing current
       in reset only), so no reset path reaches vcmo or vcmi.
     - Rows reset_vcmo, reset_vcmi (within 5 mV through reset) and reset_outputs (within 20 mV of vcmo)
       on the startup bench, and the summing-node rows 0.1 ms after release (summing_cm_*_early).
   * - F2
     - Reference kicks: vcmi moves 9 mV and vcmo 5 mV peak-to-peak every clock, back within 0.1 mV only
       at the end of the phase.
     - moderate
     - Not changed. Measured at ss_cold after the reset change, the kicks are 3.8 to 4.7 mV on vcmi and
       1.9 to 2.3 mV on vcmo, and both still move 33 and 45 uV in the last 0.5 us before the early
       phase opens. The kick charges of the two sides add to a common-mode charge that does not depend
       on the differential signal, so only mismatch carries a fixed part of the residue to the
       differential output, as offset: about 1 % of 45 uV, against the 3 mV offset row.
     - A 0.3 ms range A step record at ss_cold (signoff sim, schematic, 2026-12-25), and the offset and
       ripple rows, whose mismatch samples carry any such part.
   * - F3
     - At ff, 85 C and 1.08 V the amplifier output reached only +0.14 V per side, against the +-0.165 V
       that v1 needs.
     - serious
     - Weak-inversion top sources, longer cascodes and diode replicas in the bias, which reached 160 mV,
       then the input pair at 6 uA against 2 uA a cascode branch (three attempts in the design notes).
       The upward range is now 170 to 172 mV at ff_hot and 1.08 V.
     - Rows swing_ota1 and swing_ota2 at 1.08 V, every corner, and the saturation rows.
   * - F4
     - Devices at the edge of triode: vds - vdsat of 2 to 34 mV on the top sources, boost inputs,
       folding sinks and a bias replica over the corners.
     - serious
     - The same headroom changes. The smallest margin is now 58 mV (ss_cold).
     - Rows saturation_margin and saturation_margin_supply (50 mV at every corner, at 1.08 and 1.32 V).
   * - F5
     - The noise estimate left out OTA2's 1/f noise and the amplifiers' broadband noise folded by
       sampling.
     - moderate
     - Both terms added from the loop's charge equations, with OTA2's input noise and closed-loop
       summing-node spectra in the noise bench. The estimate rose from 45.9 to 53.5 uVrms at tt.
     - tests/test_measure_noise_estimate.py and the noise row.
   * - F6
     - The ripple fit had no column for the summing-node common-mode tail (115 clocks).
     - moderate
     - A column for each summing node's tail (115 and 29 clocks), and the fit's constant printed as
       the output's DC level.
     - tests/test_measure_ripple.py (a tail alone reads at the record's floor, 150 uV of ripple under a
       3 mV tail of either sign within 1 %) and the ripple rows.
   * - F7
     - The offset row took integrator 1 alone without saying why that suffices, and had no numerical
       floor.
     - moderate
     - The bench and the configuration say why (at DC the charge balance of integrator 1 fixes v2, so
       integrator 2's error charge lands on v1), and show it: integrator 2's error referred to the
       output has its own row. A bench without mismatch gives the numerical floor. The locked row's
       text itself is not the project's to change.
     - Rows offset_int2 (0.0018 mV sigma at tt against 0.3) and offset_floor (0.0000 mV at tt), and
       tests/test_measure_offset.py.
   * - F8
     - The stability bench took its DC point from a behavioural source standing in for the
       switched-capacitor CMFB.
     - moderate
     - The DC levels now come from a transient of the clocked CMFB. For the .op and .ac a servo holds
       each output common mode at the level that transient reached, and each differential loop is
       closed at DC through its breaks.
     - The stability and saturation rows (benches/ota_loads.spice, benches/ota_dc_loops.spice).
   * - F9
     - The start-up device was not shown to be needed.
     - moderate
     - No circuit change. The beta multiplier's loop gain at picoampere currents is 5 to 13, so zero
       current is an unstable equilibrium that leakage leaves, but without the start-up device that
       takes 1.2 to 249 us (ss_cold), against 0.8 to 1.0 us with it.
     - The startup bench: a third bias with its start-up device held off prints
       restart_without_kick_us beside restart_us at every corner.
   * - F10
     - Binary junk in a record gave a traceback, TEMP=abc read as out of range, CORNER=ss was not
       explained, and make help was missing.
     - moderate
     - Every reader refuses binary or garbled input with one line and exit 1, make checks its
       variables before any work, make help, and a table of the corners in the README's Use section.
     - tests/test_measure_inputs.py.
   * - F11
     - The gain-boost loops' stability was not shown.
     - serious
     - Each boost loop is broken at the boost amplifier's output with its cascode load.
     - Rows boost1_stability and boost2_stability (45 degrees), every corner.

The phase generator and the reset change are changes of the architecture, so before either was
designed a reviewer who had no part in them worked concrete cases through the proposal, with hand
calculations and short scratch simulations of single stages and of one amplifier in reset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The proposed Schmitt sense stage is itself a Newton hazard: one rhigh delay stage into a
       six-transistor Schmitt trigger stopped with a too-small step at ss_cold, gear, reltol 1e-3, as
       its ramp crossed the threshold.
     - serious
     - Each delay is a chain of weak inverters whose stages switch in about 5.4 ns at tt, with edges of
       6 to 12 ns from ff_hot to ss_cold, so no slow ramp is sensed.
     - The step, ripple and startup runs at every corner, which must not stop early.
   * - P2
     - The 2.5 min figure of the pulse stand-in left out the generator's own devices, so T would be at
       least 3.6 min even with no added time points.
     - minor
     - Measured, not designed away: T is recorded from the CI run.
     - run_time on signoff/pending.
   * - Q1
     - With the outputs only shorted to each other in reset and cmfb at vbcm, nothing sets the output
       common mode, which then sits 0.27 to 0.41 V above vcmo at the four corners checked.
     - serious
     - A divider of each CMFB's own holds the outputs near vdd/2 in reset.
     - Row reset_outputs.
   * - Q2
     - Released from that level, the summing nodes would be pulled about 0.39 V below vcmi through CA,
       and the end-of-record summing rows would no longer see it.
     - serious
     - The same fix, and rows on the summing-node common mode 0.1 ms after release.
     - Rows summing_cm_1a_early to summing_cm_2b_early.

Checked and found sound at that review: no late, shortened or runt clkf pulse can make the two phase
sets overlap, because every line of phase 1 needs d2 high and every line of phase 2 needs d2 low, and a
46.5 ns late clkf edge shortens only p1.

Review of the drawn array
=========================

The filter with its first-integrator array drawn and extracted was read again: the phase generator,
amplifier, bias, prefilter, CMFB and second-integrator netlists, both sign-off configurations, the CI
script, the open list, the crossings and mismatch results, this table and the layout picture. The
review also ran make sim at ss_cold and make test on a fresh clone, the phases bench at ss_cold, the
mismatch stability sweep at ss_cold, and read the output of the ss_cold step record edge by edge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - offset.output_mv held integrator 1's error charge alone, while the offset row asks for each
       amplifier with its switches, referred to the output.
     - moderate
     - The figure is the sum of both integrators' shares, sample by sample. The second share's sign,
       printed the wrong way round before, follows from integrator 1's charge balance.
     - Row offset (sigma of 30 samples, every corner). Row offset_int2 keeps the second share at a
       tenth of the limit. tests/test_measure_offset.py checks the sum with either sign.
   * - A2
     - In mc/results_a.md a row with one sample that gave no value printed only "not measured", so the
       nine range A corners and gains at tt and the nine stability margins at ss_cold were in no result.
     - moderate
     - tools/rows_table.py prints the spread of the samples that gave a value beside a listed miss, and
       carries the rows of runs whose logs are not kept, with their own commits. The two sweeps
       concerned were run again.
     - mc/results_a.md from make mc RANGE=A BENCHES="stability:ss_cold step_settled_a:tt", and
       tests/test_rows_table.py.
   * - A3
     - Sample 10 of the stability sweep at ss_cold stopped on the .op with the DC loops closed, after
       its clocked CMFB transient had settled.
     - minor
     - The .op starts from the transient's last point, with a nodeset on every node of both amplifiers,
       both CMFBs and the bias, and plain Newton first. Sample 10 then gave a value, and every closed-loop
       .op of 39 runs converged by Newton alone.
     - The stability sweep at ss_cold in mc/results_a.md (10 of 10 samples), and the stability rows at
       every corner.
   * - A4
     - The output kicks by about a fifth at each phase edge and recovers within a few hundred ns. It is
       settled at the end of p1, where the ports table puts it, but no row held that.
     - moderate
     - measure.step reads the largest change of the output over the 0.5 us that end at the step fit's
       sampling instant, every p1 of the record. The model's output is the value at the end of p1.
     - Rows output_hold_a and output_hold_b (60 uV, 0.01 % of full scale), every corner.
   * - A5
     - The step fit reads the chain's first-order pole at 3.07 kHz at ss_cold, where the plan put the
       prefilter at 3.36 kHz.
     - minor
     - The tone bench prints the prefilter's pole from its .ac, loaded by the sampling capacitor. It
       reads 3.02 kHz at ss_cold. The fitted pole also holds the charge that the emptied sampling
       capacitor takes each clock, which adds about 42 Hz there (design notes, What the step fit's
       prefilter pole holds).
     - Figure tone.prefilter_hz at every corner, and row alias.
   * - A6
     - make help gave about 11 min for make sim, and the README about T.
     - minor
     - One figure, T of 316 s for range A at tt alone on commit fc3ac52, in make help and the README.
     - make help and the README's Run time.

Review of the finished specification
====================================

The filter with every part of the specification built was read again: the model and its benches, the
divider and its flow script, the datasheet and its plots, both sign-off configurations and the lock copy,
the CI script, the open list, the mismatch tables and the ff_hot ripple record. The review ran the CI
script on a fresh clone and compared the model's range A step at tt with a transistor record, sample by
sample.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Sample 7 of the settled range A step at tt stops with a too-small time step at 0.699 ms, and its
       cause is not recorded.
     - moderate
     - Not done yet. The sample stays a listed miss.
     - The row mc of signoff/pending.
   * - S2
     - The 100-sample offset figures in mc/results_a.md are integrator 1's share, while the offset row
       now sums both shares per sample.
     - minor
     - Not done yet. The offset sweeps have not been run again.
     - Nothing yet.
   * - S3
     - The README repeats the datasheet's design, ports, layout and model.
     - minor
     - Not done yet.
     - Nothing yet.
   * - S4
     - No full-scale linearity is given, and the model is linear.
     - moderate
     - Not done yet.
     - Nothing yet.
   * - S5
     - Found later: the datasheet left out the current with rst_n low, the .vvp path in a plain deck and
       clk's level in the reset test.
     - minor
     - Each is stated in the datasheet.
     - Nothing beyond the text.

Review of the plan after the specification
==========================================

The plan's section on the work after the specification, the drawn signal path and the power-down mode,
was read against the cells as built, hunting faults that the new work would cause or miss. No circuit was
simulated for this table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In power-down the start-up arm's gate sits on vcmo, held at vss, so its current grows to 0.3 to
       1 uA, and taking vbnc to vdd would draw 1.6 to 2.8 uA through its string.
     - serious
     - A series device driven by pd in the arm, kick held at vss and vbnc left at vss.
     - Not built yet: the power-down mode.
   * - P2
     - rst_n rising 10 us after pd falls would release the reset while vcmi still recharges, about 0.2 V
       above VDD/4.
     - serious
     - Only pd restarts the wake-up count, which runs to its end whatever rst_n does.
     - Not built yet: the power-down mode.
   * - P3
     - The extracted amplifier turns the boost-loop probe sources into wires and renames its devices, so
       the two boost-loop rows and both saturation rows could not run.
     - serious
     - The drawn amplifier brings each boost output and cascode gate out as pins, aalf_ota_wrapper joins
       them through the probe sources, every net that a bench reads is labelled, and the simulated
       netlist names each device after its schematic instance (tools/merge_fingers.py).
     - Rows boost1_stability, boost2_stability, saturation_margin and saturation_margin_supply on the
       extracted amplifier, every corner, met in the CI run of commit f0dc0ae.
   * - P4
     - Extracted finger by finger, the amplifiers would grow the whole filter from about 245 MOS devices
       to over 500, against a T already over its 5 min.
     - moderate
     - The fingers of each schematic instance are merged into one device in the simulated netlist. T was
       measured with the extracted amplifier, and the CI time is recorded.
     - README, Run time: T 487 s with the drawn amplifiers against 463 s on the schematic the same day,
       CI 58.1 min. A 64-clock step took 2.6 times as long unmerged (design notes, Fingers merged into
       one device per instance).
   * - P5
     - The logic draws nothing in ngspice, so a power-down current from a transient misses its switching.
     - minor
     - The stock flow's power report at 128 kHz with pd high is added.
     - Not built yet: the power-down mode.
   * - P6
     - Through the wake-up count the model would give 0 V where the transistors hold each output near
       vcmo.
     - minor
     - The model gives 0 V only while pd is high.
     - Not built yet: the power-down mode.
   * - P7
     - The second-integrator array needs an odd row count, 11 by 11 units, and comes to about 40,400 um2.
     - minor
     - Its area budget is 45,000 um2.
     - Not drawn yet. Its configuration signoff/aalf_int2_array.toml holds its row on the schematic.
