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
     - The phases bench through d_cosim. The divider's self-checking bench and Icarus reset test are
       not built yet and are listed in signoff/pending.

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
