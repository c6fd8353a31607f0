Design notes
============

Each failure met while designing is kept here with its cause and its fix, newest last within each
block. Figures name the run that produced them. Tool facts learned on the way are at the end.

Filter core
-----------

Integrator arrays checked with ideal amplifiers
   Before the transistor OTAs existed, the two arrays and the prefilter were run in a scratch deck with
   voltage-controlled sources as amplifiers and ideal phase sources. The first run reached only 6 mV for a
   0.2 V step. Cause: the scratch deck's p2 source was the complement of what it should be, so p1 and p2
   overlapped. With p2 high in the clock's low half the chain read 250.19 Hz and -0.08 dB, which confirmed
   the signs of the cross-coupled Cfb and C2 and the unit counts (CA = 115, CB = 58). This scratch deck is
   not part of the project, since it holds ideal elements.

Whole-filter transient run time and aborted transients
   The first transistor step run used gear integration at reltol 1e-4 and took 27 min for the 400 clocks
   of range A at tt, with points crowded into the 40 to 400 ns after each phase edge where the OTAs
   settle. Trapezoidal integration at reltol 1e-3 stopped with a too-small time step after 92 clocks.
   Gear at reltol 1e-3 took 18 min at tt and gave the same corner (250.056 against 250.052 Hz) and DC
   gain (-0.0724 dB), but in the first whole sign-off run it stopped with a too-small step in five runs
   (step_a at ss_cold, step_b at ss_cold and tt, two ripple samples at ss_cold). In a saved record of one
   of them the last points were the ramp of a phase generator's rhigh delay line through the threshold
   of its long-channel sense inverter. A 1e13 ohm shunt on every node alone did not help, nor did
   itl4 = 100. Gear at reltol 1e-4 with the shunts ran the failing ripple sample through, and is now used
   by every whole-filter bench. The cost is the longer run time, recorded in the README.

Aborted transients read as figures
   An aborted ripple transient left a record that the ripple measurement read as 106 dB, and the step
   deck printed summing-node errors of 0 mV from measurements past the end of an aborted record. Every
   transient deck now checks that its record reaches the stop time, and otherwise writes no record and
   prints no figure, so the row fails as not measured.

Ripple runs without ripple had no clock
   The first ripple deck ran each sample twice, with and without the ripple, and took the difference.
   The second run printed a rejection, but the divider had stopped: the Icarus process behind d_cosim
   cannot be run a second time after reset ("This VVP simulation has already run and can not be
   reused"), so the second run had no filter clock and its output was nonsense (ff_hot read 11 dB).
   Fix: one run a sample, with the filter's own settling response after release fitted out beside the
   1 kHz sine (Design review of the plan, case S1).

Amplifiers and bias
-------------------

Folded cascode gain
   A plain folded cascode reached only 53 dB at tt. Cause: sg13_lv_nmos gives gm/gds of about 30 (about
   15 at L = 0.3 um and 38 at L = 4 um at a 0.25 V drain), and the top sources sat at the edge of
   saturation. Fix: the NMOS cascodes are gain-boosted by small amplifiers that hold each folding node at
   vbnc, and the top sources are wider, biased through a drain level proportional to kT/q. The stability
   bench then read 70 to 76 dB over the three corners.

Boost amplifier in triode at ff_hot
   The boost amplifier's input device had 0.11 V across it against a 0.15 V saturation voltage at ff_hot.
   Fix: a 1u/2u input pair, which needs a higher gate voltage.

Stability bench operating point at ff_hot
   With 1 TOhm (and with 10 GOhm) DC resistors around the loop the operating point failed at ff_hot. Cause:
   about 26 pA of gate leakage of the input pair at 85 C lifted the summing nodes, and junction leakage
   raised cmfb, so the outputs railed. Fix: 1 TH inductor breaks, exact at DC, with the low-frequency loop
   gain read at 100 Hz. The leakage is real and loads the summing nodes below about 100 Hz at 85 C.

Common-mode loop gain bench artefact
   A resistor-fed DC path for the common-mode loop made its gain look like 8 dB. With the inductor break it
   reads 36 to 44 dB.

OTA 1/f noise over its share
   The first OTA integrated 26.0 uVrms from 0.5 to 250 Hz at tt. Its input noise reaches the filter input
   with a noise gain of (Cin + Cfb)/Cin = 2, so with 36 uV of kT/C the estimate would have been about
   63 uV against 60. The contributions were all 1/f and nearly equal: input pair 10.6, top PMOS 10.6,
   folding NMOS 9.9 uV. Fix: input pair 40u/2u, folding NMOS 16u/7u, top PMOS 8u/4u. The OTA now
   integrates to 14.3 uV and the estimate to 45.9 uV (noise bench, tt, schematic).

Top PMOS in triode at ff_hot
   A 6u/6u top PMOS, tried for noise, went into triode at ff_hot where vbpc leaves it 0.25 V. DC gain fell
   to 65.8 dB and the common-mode loop gain to 14.5 dB. Fix: 8u/4u.

Stability operating point lost at ss_cold
   Boost devices at 2u/4u together with the 6u/6u top PMOS made gmin and source stepping fail at ss_cold.
   The cause was not found. The boost devices stay at 1u/2u, where they add little noise once the
   folding NMOS is long.

Bias start-up from a steady supply
   The first start-up coupled a capacitor from vdd, so it could only act during the supply ramp, and a
   bias held at zero current on a steady supply stayed there. Fix: an always-armed long PMOS (0.3u/20u)
   gated from vcmo, cleared once the reference runs. It draws about 50 nA after start-up at tt, which the
   plan's zero-current start-up does not allow for. The startup bench restarts the bias from a held zero
   state in under 1 us at every corner, but the reference also restarts without the start-up device from
   that held state (5.4 us at tt, 76 us at ss_cold), so the bench does not prove that the start-up is
   needed.

Output common mode after reset release
   The startup bench first judged the output common mode against vcmo within 2 mV. The common mode
   settles to an offset of its own (-0.9 mV at tt, -1.2 mV at ss_cold, -4.7 mV at ff_hot, averaged over
   20 us), and at ff_hot that offset exceeds the band, so the figure read the end of the record. The
   bench now reads settling to the common mode's own final value. It still moves slowly through the
   400 us record, about as the summing nodes are anchored (115 clocks), so cm_settle_us reads about
   358 us at all three corners (startup bench, signoff sim, schematic). The figure is printed and has no
   row, because the specification sets no limit on it.

Top sources, folding sinks and bias replicas at the edge of triode
   The saturation bench (signoff sim, schematic, 2026-12-25) read vds - vdss of 15 mV at tt on the top
   PMOS, 25 mV on the folding NMOS and 31 mV on the boost input, -18 mV on the tail at ss_cold, and 5 mV
   on the top PMOS and -84 mV on the folding-sink replica's cascode at ff_hot, 1.08 V. Causes: the
   8u/4u top PMOS sat in moderate inversion with a vdss of 0.17 V against the 0.18 V that vbpc left it,
   vbnc (seven degeneration units) was too low for the folding sinks, the boost input's vsg was too
   close to the cascode's vgs, and the tail ran at W/L 8. Three replicas in the bias were cascoded diodes
   (xcasn, xcascm, xsinkpc), where the cascode's vds is the sink's vgs less the level below it, which
   cannot hold a saturation voltage and a margin at 1.08 V fast and hot. Fix: top PMOS 32u/2u in weak
   inversion, where vdss stays near 4.3 kT/q and tracks the PTAT vbpc, with eight units in the vbpc
   string and a replica cascode at the OTA's current density; vbnc from nine units; the boost input's
   bulk at vdd; tail W/L 32; the three replicas diode-connected with no cascode. The smallest margin is
   now 58 mV (ss_cold), 76 mV (tt) and 101 mV (ff_hot), and 84 mV at ff_hot, 1.08 V and 91 mV at ss,
   1.32 V. Diode-connected devices are left out of the figure, because vds = vgs keeps them saturated
   at any current while PSP's vdss exceeds vgs - vth in weak inversion.

Output range at 1.08 V, fast and hot
   The swing bench reads each side's excursion over which its own gain stays at 60 dB or more, half the
   66 dB of the gain budget. The top PMOS's drain sits at a PTAT level set by the vbpc string, which
   scales by about 1.8 from ss_cold to ff_hot at 1.08 V while the top PMOS's vdss scales by 1.55, so the
   level that gives 50 mV of margin at ss_cold costs upward range when fast and hot. Wider pmos cascodes
   (32u/1u) read less range (152 mV), because the edge is set by the cascode's gain and not its vdss.
   2 um long cascodes gave 168 mV with a 1 um replica in the bias, but that replica left the top PMOS
   with 38 mV at ss_cold. With the replica matched (4u/2u) the upward range at ff_hot, 1.08 V is
   160 to 161 mV, short of the 165 mV that v1 needs. The third attempt, a new current split, is
   described under 'Upward range from the current split' below.

Transient aborted with 32u/2u pmos cascodes
   With 32u/2u pmos cascodes the CMFB transient of the stability, swing and saturation benches stopped
   with a too-small time step at 1.4 ns at ff_hot, 1.08 V, on the vbpc string. The cause was not found.
   16u/2u runs at every corner.

Boost loops
   The stability bench breaks each boost loop at its amplifier's output with the OTA's own zero-volt
   source and a shunt current source, with the cascode as load and every other loop closed. The phase
   margin is 72.6 deg at tt, 73.1 deg at ss_cold and 71.3 deg at ff_hot, with the crossing at 11.6 to
   20.6 MHz, above the main loop's 4 to 9.5 MHz.

Stability operating point from the clocked CMFB
   The stability, swing and saturation benches share benches/ota_loads.spice. It runs the clocked CMFB
   with bench phases for 20 clocks after reset and then holds each cmfb node through 1 TH at vbcm plus a
   fixed offset. The output common mode moves about 3000 times as far as cmfb, more than the transient
   resolves, so the offset is set by bisection until .op puts the outputs at the clocked common mode. It
   lands 28 to 290 uV below the clocked average of cmfb. That difference was not examined; the summing
   nodes' common mode, which floats in the transient and is held at vcmi in .op, is one candidate.
   The stability and saturation benches now set the holds with a DC servo instead (see 'OTA load
   benches at ss_cold on a transient operating point').

Output common mode after the headroom changes
   With the top-source replica diode-connected, the startup bench reads the output common mode's
   final offset as -3.03 mV at tt (it was -0.9 mV), and the swing bench's clocked CMFB transient reads
   -6.3 mV at ff_hot, 1.08 V. The replica's vds is its vsg and not the top sources' 0.2 V, which moves
   vbcm by a few mV. Settling and start-up are unchanged (startup bench, tt, 84.4 us). Noise rose from
   45.9 to 47.0 uVrms at tt with the wider top sources (noise bench, signoff sim, schematic).
Noise estimate without OTA2 and without folded noise
   The noise estimate took OTA1's in-band noise times a noise gain of 2, kT/C and the prefilter, and left
   out OTA2 and the broadband noise that sampling folds into the band. The loop's charge equations give
   the input noise as cin vin = (cin + cfb) e1 + ca (1 - 1/z) (e1 + e2) + (ca/c2) (1 - 1/z) ((cb + cq) z -
   cb) h2, with e1 and e2 each OTA's summing-node noise in its transfer phase and h2 OTA2's in its hold
   phase, when cfb samples the output. OTA2's slow noise is the same in both of its phases and reaches the
   input through about 2 pi f ca/(fs cin) (1.41 at 250 Hz) times 2 (2.12 at 250 Hz), and vanishes at DC
   like its offset.
   OTA1's own noise also sits on v1, which adds ca (1 - 1/z) to its gain of 2. The broadband part of each
   summing node, taken from a closed-loop .noise of that configuration, folds flat into the band with a
   density squared of 2/fs times its integral from fs/2 up. Fix: the noise bench adds OTA2's input noise
   and the three closed-loop summing-node spectra, and the estimate carries all three terms. The
   summing-node spectra are integrated to 1 GHz. They flatten near 1.5 nV/rtHz above 100 MHz, where the
   sampling switches no longer pass them, so the top decade (about 15 % of the folded power) makes the
   estimate high rather than low. At tt the estimate rose from 45.9 to 53.5 uVrms: OTA1 29.1, OTA2 11.8,
   folded 24.2, kT/C 35.8 and prefilter 1.5 uV (noise bench, signoff sim, tt, 2026-12-25, schematic). The OTAs now
   take 39.7 uV against the 25 uV of the plan's budget, and the row keeps 6.5 uV of margin.

Upward range from the current split
   Near the upward edge at ff_hot, 1.08 V each side's gain falls by about 0.21 dB per mV of output, as
   the pmos cascode's gm/gds falls with its vds, so each dB of gain ahead of the edge moves it out by
   about 5 mV, wherever the top sources' level sits. The third attempt therefore raised the input pair's
   gm and left the output branch alone. The tail has 24 fingers (6 uA at tt) and each folding sink 20
   (5 uA), so each cascode branch still carries 2 uA at its old current density, and vbpc, vbcm and
   every replica are unchanged. The pair's gm rose from 49.0 to 66.6 uS at tt and the peak gain at
   ff_hot, 1.08 V from 77.5 to 78.4 dB. Both swing rows are now met with about 5 mV to spare. The
   figures below come from signoff sim on the schematic (2026-12-25), each bench at the corners shown.
   The unchanged circuit's stability and saturation runs at tt and ff_hot were made with the bench fix
   of the next note, because the unchanged bench stopped at tt.

   =========================================  ============  ============  ============
   figure, before and after                   tt            ss_cold       ff_hot
   =========================================  ============  ============  ============
   OTA1 output range per side at 1.08 V (mV)  255.6, 263.3  312.9, 300.3  160.9, 171.6
   OTA2 output range per side at 1.08 V (mV)  255.4, 263.6  313.4, 302.9  160.6, 170.4
   smallest saturation margin (mV)            76.1, 76.1    58.2, 58.2    101.0, 101.0
   the same at 1.08 V                         69.2, 69.2    58.2, 58.2    83.7, 83.7
   the same at 1.32 V                         82.5, 82.5    91.1, 91.1    101.0, 101.0
   OTA1 differential phase margin (deg)       83.2, 81.4    84.9, 83.3    81.0, 78.8
   OTA2 differential phase margin (deg)       85.8, 84.7    86.7, 85.7    84.6, 83.3
   CMFB1 phase margin (deg)                   85.6, 87.2    86.5, 88.1    84.9, 86.6
   CMFB2 phase margin (deg)                   88.5, 90.0    88.8, 90.3    88.4, 90.0
   weaker boost loop of OTA1 (deg)            72.6, 72.4    73.1, 72.9    71.3, 71.1
   weaker boost loop of OTA2 (deg)            72.6, 72.5    73.2, 73.0    71.4, 71.2
   OTA1 settling to 0.01 % (us)               0.34, 0.26    0.50, 0.37    0.22, 0.17
   OTA2 settling to 0.01 % (us)               0.47, 0.35    0.69, 0.51    0.30, 0.23
   input noise estimate (uVrms)               47.0, 44.5
   OTA share of the noise estimate (uVrms)    30.4, 26.4
   load bench supply current, .op (uA)        20.9, 25.0
   =========================================  ============  ============  ============

   The smallest margin at ss_cold is shared by the top sources (58.2 mV) and the folding sinks
   (58.2 mV), which keep their current density. The supply current of the whole filter was not rerun,
   because the current bench is a whole-filter transient. The load bench, which holds the bias, both
   OTAs and both CMFBs, draws 4.1 uA more, so the filter should read about 25.7 uA at tt against 36.
   Each OTA now takes about 10 uA, against the 8 uA of the plan's current budget. The startup bench
   reads the output common mode in reset 2.2, -2.7 and 9.0 mV from vcmo at tt, ss_cold and ff_hot
   (0.97, -2.9 and 6.4 mV before), the references in reset within 0.22 mV as before, and the same bias
   settling (84.4, 86.8 and 83.0 us). Offset, ripple and the step rows were not rerun.

Clocked CMFB transient of the OTA load bench stopped
   The transient that sets the operating point of the stability, swing and saturation benches stopped
   with a too-small time step at tt, 1.32 V (at 7.8 ps, node p1) once the tail was widened, and on the
   unchanged circuit at tt, 1.2 V (3.9 us, node breakcm1, stability bench). rshunt = 1e13 moved the
   stop to ss_cold (35.2 us), and a 10 ns largest step as well to 144.6 us. Each 1 TH break, with its
   1e18 ohm resistor, left a node joined to the circuit only by two near-open branches, and those
   transients took 4.7 to 8.7 Newton iterations a time point. Fix: the breaks are altered to 1 nH for
   the transient and back to 1 TH for the analyses that follow. The whole 172 us transient at ss_cold
   then took 2.3 iterations a point and 7.7 s (18.7 s with the 10 ns step, in a scratch copy of the
   deck), every corner and supply has run since, and the settled common modes agree within 20 uV with
   the earlier runs that went through. Whether this also explains the stop with 32u/2u pmos cascodes
   (above) was not tried.

Start-up without the kick
   The beta multiplier leaves zero current by itself. At low current the drop on its degeneration is
   negligible, so xrefn2, eight times as wide as xrefn1 at the same gate voltage, returns several times
   the current that the pmos mirror feeds xrefn1. A scratch deck of the beta multiplier opened at xrefp1
   (a current source into xrefn1, not kept) read an incremental loop gain of 11.7 at tt, 12.6 to 13.4
   at ss_cold and 5.2 to 5.8 at ff_hot between 1 and 100 pA, falling through one between 10 and 200 nA,
   below the operating current. Zero current is therefore an unstable equilibrium, and the leakage of
   the held devices is enough to leave it. The startup bench now holds a third bias, whose kick node a
   bench switch ties to vss (kick 0.01 to 0.08 mV), and releases it with the restart instance. The
   figures below are from the startup bench (signoff sim, schematic, 2026-12-25). The held current is
   read 1 us before release, as a share of the final current. The bench's 1e13 ohm shunts add at most
   0.1 pA to a node, against the 64 pA held at ss_cold.

   =======  ===========================  ==============================  ============
   corner   restart with kick (us)       restart without kick (us)       held current
   =======  ===========================  ==============================  ============
   tt       0.84                         5.38                            1.5 %
   ss_cold  0.78                         249.0                           0.044 %
   ff_hot   0.96                         1.19                            15.9 %
   =======  ===========================  ==============================  ============

   No zero-current state holds without the start-up device, but the device bounds the start time.
   Without it the time follows the leakage, from 1.2 us hot to 249 us cold, which is longer than the
   200 us that the plan allows the start-up from a supply ramp. The earlier 76 us at ss_cold was not
   reproduced, and a scratch copy of the deck without the filter read 231.6 us there. The figure is
   printed as restart_without_kick_us with no row, because it describes a circuit that is not built.

Startup bench operating point lost at ss_cold
   With the third bias in the deck, the operating point at ss_cold failed gmin and source stepping and
   fell back to a transient one, which left the filter's vcmo and vcmi 0.12 and 0.18 V high. They
   decayed through the reset-switched capacitors over tens of microseconds, so the reset rows read
   60.6, 88.1 and -68.5 mV. The operating point converged without the third bias's OTA loads, and
   without its kick switch, so it was only just failing. Fix: itl1 = 1000 in the bench, with which
   dynamic gmin stepping converges at all three corners and the reset rows are met again (outputs 2.2,
   -2.7 and 9.0 mV from vcmo at tt, ss_cold and ff_hot).

Top sources short of margin at slow and cold with low rhigh
   make crossings (commit c51ec71) read 49.7 mV of vds - vdss on the top PMOS of each OTA at the
   crossing ss_cold_bcs (ss, 1.08 V, -20 C, best-case rhigh and cap_cmim), against the 50 mV of the
   saturation row. The low sheet resistance raises the reference current, and the cascode branch, the
   difference between a folding sink and half the tail, rises faster than that: 1.86 uA a top source
   against 1.08 uA with worst-case rhigh. The 32u/2u top PMOS moved towards moderate inversion and its
   vdss rose from 93.6 to 98.4 mV, while the vbpc string's drop, a multiple of the beta multiplier's
   delta Vgs, stayed at 168 mV whatever the sheet resistance. These node values come from a scratch .op
   deck of the bias and one OTA with an ideal common-mode loop (not kept), which matched the saturation
   bench within 0.1 mV. Raising the vbpc level instead would have taken upward range at ff_hot, 1.08 V,
   where the top sources already kept 96.5 mV.

   Fix: top sources 64u/2u (W/L 32) and their replica xtopcm 8u/2u, so the current density and vbcm
   track as before and the cascode node does not move. At half the density the top PMOS stays in weak
   inversion, with a vdss of 92.6 mV at ss_cold_bcs, and keeps 55.5 mV there. In the scratch deck 48u/2u
   gave 53.5 mV. The wider sources also have a higher output resistance near the upward edge, so the
   upward range at ff_hot, 1.08 V grew from 171.6 and 170.4 mV to 179.3 and 179.4 mV instead of
   shrinking. The clocked output common mode there sits 1.1 mV lower, so about 1 mV of that comes from
   the operating point. The gate load on cmfb doubles, which raised the CMFB phase margins by 0.9 to
   1.8 deg, and the lower 1/f noise of the larger top sources took 0.5 to 0.7 uVrms off the noise
   estimate.

   The smallest margin at ss_cold_bcs is now the folding sinks' 50.3 mV, which this change leaves as it
   was. The downward range is not the limit anywhere, but at ss_cold it fell from about 350 to 332 mV on
   both OTAs, which was not looked into. Before is commit f8a80a9 and after is commit 820aeb5, each from
   signoff sim on the schematic (2026-12-25). The three corners ran signoff/aalf.toml with the saturation,
   swing, stability, settle and noise benches, and each crossing ran crossings/aalf_crossings.toml with
   the saturation and swing benches alone, one crossing at a time as crossings/run.sh does.

   =========================================  ============  ============  ============
   figure, before and after                   tt            ss_cold       ff_hot
   =========================================  ============  ============  ============
   smallest saturation margin (mV)            76.1, 76.1    58.2, 58.3    101.0, 101.0
   the same at 1.08 V                         69.2, 69.2    58.2, 58.3    83.7, 83.7
   the same at 1.32 V                         82.5, 82.5    91.1, 91.1    101.0, 101.0
   OTA1 output range per side at 1.08 V (mV)  263.3, 271.5  300.3, 327.3  171.6, 179.3
   OTA2 output range per side at 1.08 V (mV)  263.6, 272.1  302.9, 327.8  170.4, 179.4
   OTA1 differential phase margin (deg)       81.4, 81.4    83.3, 83.3    78.8, 78.8
   OTA2 differential phase margin (deg)       84.7, 84.7    85.7, 85.6    83.3, 83.3
   CMFB1 phase margin (deg)                   87.2, 88.8    88.1, 89.4    86.6, 88.4
   CMFB2 phase margin (deg)                   90.0, 91.0    90.2, 91.1    90.0, 91.0
   weaker boost loop of OTA1 (deg)            72.4, 72.4    72.9, 72.9    71.1, 71.1
   weaker boost loop of OTA2 (deg)            72.5, 72.5    73.0, 73.0    71.2, 71.2
   OTA1 settling to 0.01 % (us)               0.26, 0.26    0.37, 0.37    0.17, 0.17
   OTA2 settling to 0.01 % (us)               0.35, 0.35    0.51, 0.51    0.23, 0.23
   input noise estimate (uVrms)               52.0, 51.4    48.0, 47.3    57.1, 56.6
   =========================================  ============  ============  ============

   ===========================  ============  ============  ============  ============
   figure, before and after     ss_cold_bcs   ss_cold_high  ff_hot_low    ff_hot_wcs
   ===========================  ============  ============  ============  ============
   saturation margin (mV)       49.7, 50.3    91.1, 91.1    83.7, 83.7    124.7, 124.7
   the same at 1.08 V           49.7, 50.3    58.2, 58.3    83.7, 83.7    96.0, 96.0
   the same at 1.32 V           62.9, 62.9    91.1, 91.1    101.0, 101.0  124.7, 124.7
   OTA1 range at 1.08 V (mV)    306.0, 311.8  300.3, 327.3  171.6, 179.3  187.2, 193.5
   OTA2 range at 1.08 V (mV)    306.0, 312.5  302.9, 327.8  170.4, 179.4  187.0, 193.7
   ===========================  ============  ============  ============  ============

   The crossing ss_cold of crossings/run.sh is the sign-off corner of the same name. make crossings
   itself was not rerun, because it holds the startup transient, and neither were the stability,
   settle, noise, phases and startup benches at the crossings. The whole-filter benches (step, ripple,
   startup, offset, current) were not rerun either, so the reset rows, which see vbcm through the
   replica, have no new figures.

OTA load benches at ss_cold on a transient operating point
   The CI run noted under 'Startup bench stopped at ff_hot at the loose settings' found the stability,
   saturation and swing benches at ss_cold converging only through ngspice's transient fallback. In the
   stability bench at ss_cold (signoff sim, schematic, commit f8a80a9, 2026-12-25) two of the 30 .op runs
   that bisected the cmfb holds failed dynamic gmin, true gmin and source stepping, and ngspice took the
   end of a short transient as their operating point. The 1 TH holds cannot settle in it, so both steps
   compared a wrong output common mode and the bisection closed on wrong holds. An .op after it, in a
   scratch copy of the deck, put the outputs' common mode 20.3 and 18.0 mV above the clocked level
   (0.5577 and 0.5554 V against 0.5375 V). Every later analysis of the three benches at ss_cold ran
   there, and the swing bench read its ranges from rest points 18 to 21 mV high.

   Plain Newton from the initial guess converged in 3 of the 528 operating points that the runs before
   the change solved (.op, .ac, .dc and the transients' first points). In a scratch deck of the bias and
   one OTA it ended in NaN, so the benches rested on gmin stepping, which failed now and then. One
   unchanged .op repeated 40 times in a scratch copy of the saturation bench (tt, 1.08 V) failed every
   second time, each time after a converged one, and never once the plain Newton attempt was skipped.

   Fix, in the stability and saturation benches (benches/ota_dc_loops.spice): each cmfb hold is closed
   into a DC loop, a servo that adds 10 times the output common mode's error from the clocked level
   through the same 1 TH break, so one .op replaces the 30 of the bisection and puts the outputs within
   30 uV of the clocked level, a few uV in most runs. Each .op starts with dynamic gmin stepping
   (``optran 0 1 1 0 10u 0``), and the transient fallback is off, so an .op that fails stops the bench.
   Nodesets on vcmo and vcmi, an itl1 of 1000 or an itl2 of 200 in place of this only moved the failures
   from one mismatch sample to another. No .op failed in the runs below or in the 30 mismatch samples of
   the next block. The transient that sets the clocked level still starts from ngspice's own operating
   point, which fell back to a transient once (tt, mismatch sample 7). That sets only where the 172 us
   transient starts. Its common mode then moved 2.2 uV between the last two clocks, as in the other
   samples, but a rerun from a converged start (in the next block) read it 0.26 mV higher, with the
   margins the same within 0.0004 deg. The swing bench needs the loops open for its sweep and keeps the
   bisection with ngspice's own method, because with plain Newton skipped its open-loop .op runs failed
   at ss_cold (51 error messages in a trial run). One of its steps at ss_cold still falls back to a
   transient, and this time the bisection landed within 0.3 mV of the clocked level anyway. In the CI run
   of commit e1a416c the outputs rested 0.4 mV below it there. That is not fixed.

   The figures below are from signoff sim (schematic, 2026-12-25), before on commit f8a80a9 and after on
   the change described here. The operating points moved only at ss_cold, where they were wrong before.

   =========================================  ===================  ===================
   figure                                     before               after
   =========================================  ===================  ===================
   saturation margin, ss_cold (mV)            58.195               58.250
   saturation margin, other points (mV)       69.171 to 101.04     the same
   OTA1 / OTA2 range at 1.08 V, tt (mV)       263.35 / 263.59      263.16 / 264.28
   the same, ss_cold (mV)                     300.26 / 302.89      320.75 / 320.83
   the same, ff_hot (mV)                      171.57 / 170.44      170.58 / 170.31
   =========================================  ===================  ===================

   The ranges at tt and ff_hot moved by up to 1.0 mV all the same. The swing bench reads them from a
   numerical derivative of a sweep in 0.5 uV steps, and it now carries zero-gain sources that change its
   matrix. That spread was not examined further.

   The three benches also ran at the four other crossings of make crossings (signoff sim
   crossings/aalf_crossings.toml, schematic, 2026-12-25) with no failed .op. The saturation margin at
   ss_cold with bcs passives reads 49.733 mV, against 49.735 mV in crossings/results.md, so that crossing
   stays 0.27 mV short of the project's 50 mV. These runs came before the top sources grew. With both
   changes, make crossings read 50.30 mV there (commit e949f44).

Phases and divider
------------------

Phase edges read too slow
   With a 10 ns step and reltol 1e-3 the phase bench read 3.7 ns edges where they are 1.8 ns. Fix: reltol
   1e-4 in that deck.

Non-overlap longer than needed
   The first delay line (110 um of rhigh into one unit capacitor) gave 75 ns at tt and 110 ns at ss_cold.
   At 80 um it gives 55 ns at tt, 81 ns at ss_cold and 34 ns at ff_hot, which returns about 30 ns of
   settling time at ss_cold.

Phase bench measurement
   The first cut of the bench's measurement loop called vecmin and vecmax with two arguments, which they do
   not take, and printed nonsense. Fix: two-argument lesser and greater through define. The loop was then
   checked in a scratch deck on ideal lines with set gaps of 40 and 60 ns, leads of 15 and 25 ns, a 10 ns
   edge and a planted runt pulse, with the values swapped between the phases in both orders.

Late clkf edges in the step runs
   In every step run with the Icarus divider a few clkf rising edges came late (46.5 ns at clocks 3, 5,
   8 and 10 after release in a 400-clock record, 25.2 ns at three edges of a 120 us record at tt).
   Cause: nothing reactive loaded the bench clock, which reached only the divider's input bridge, so
   the solver took one step from the start of the 5 ns clock edge to 50 ns after it and the bridge saw
   the edge at the step's end. Fix: 20 fF of wire and pin load on clk, rst_n and range_sel in the
   fixture. The same 120 us record then showed every clkf edge within 0.3 to 1.9 ns of clk's
   mid-rail crossing (step_a, tt, signoff sim, schematic, 2026-12-25). The step measurement now prints
   the shortest p1 pulse of the whole record, held by a row in each range.

Ramp and sense delays stalled the whole-filter transient
   The phase generator was redesigned as two delays in series (clkf to d1 for the early-phase lead, d1
   to d2 for the non-overlap) and four static gates, p1e = clkf and d2, p1 = d1 and d2, p2e = not clkf
   and not d2, p2 = not d1 and not d2, so the two phase sets cannot overlap whatever clkf does. Its
   delays were first made by ramping one unit capacitor and sensing the ramp. Each variant ran the
   phases bench alone, but the whole-filter step at gear, reltol 1e-3, xtrtol 7 stopped with a too-small
   step within 0.1 to 0.5 ms, every time while a ramp crossed its sense stage (step_a records of 0.12 to
   0.5 ms, signoff sim, schematic, 2026-12-25):

   * rhigh into one unit, sensed by a six-transistor Schmitt trigger, with and without 24 fF on its
     output: stopped at tt and ss_cold. With an ideal resistor in place of rhigh the phases bench ran
     through at ss_cold.
   * long-channel current sources (7 and 12.5 um) into one unit, sensed by a Schmitt trigger or a
     plain inverter: stopped at tt, ss_cold and ff_hot, also at reltol 5e-4, 3e-4 and 2e-4, with
     trapezoidal integration, with maxord 2, with gmin 1e-10, vntol 1e-5 or abstol 1e-9 to 1e-10, and
     with ideal capacitors in place of the units. At reltol 1e-4 with xtrtol 7 it stopped at 0.45 ms.
     Only reltol 1e-4 with xtrtol 1, the first cut's settings, ran 0.5 ms at ss_cold (170 s).
   * short-channel inverters through rhigh or an ideal resistor: stopped at ss_cold.
   * ideal pulses on the eight phase lines, and ideal pulses into the generator's own line drivers, ran
     0.5 ms at ss_cold at reltol 1e-3 and xtrtol 7 in 24 s and 32 s. So the slow ramp inside the
     generator, not the switch network or the drivers, is what stalls the solver.

   Fix: each delay is a chain of weak inverters (0.3u/1u and 0.8u/1u), each into a 10 um unit, so every
   stage sees an edge of 6 to 12 ns (ff_hot to ss_cold, 10 to 90 %) and no slow ramp is left. Eight and sixteen stages of 6 um units ran
   0.5 ms at tt, ss_cold and ff_hot, four and eight stages of 10 um units ran 0.5 ms at tt and ss_cold,
   and two and four stages of 16 um units, with slower edges, stopped at ss_cold. The design uses four and
   eight stages of 10 um units, which then ran whole records with no stop: step_a at tt, ss_cold and
   ff_hot, step_b at ss_cold and both ripple samples at ss_cold (signoff sim, schematic, 2026-12-25,
   eight to ten runs sharing the 8 cores, 560 to 663 s each). The generator alone has 64 MOS devices, six
   more than the first one, and the whole filter takes about 230 time points a clock at reltol 1e-3 where
   ideal pulses into the same line drivers take 164.

Operating point at ss_cold fell back to a transient one
   With the new generator, the reset divider and the headroom changes together, gmin and source stepping
   failed at ss_cold and ngspice fell back to a transient operating point, which started vcmo 120 mV high.
   The range A step then read the summing nodes 123 mV and 87 mV off vcmi 0.1 ms after release, while
   tt read 3 mV. Any one of the three changes alone left the operating point converging. Fix: nodesets on
   the phase lines at their clk-low levels and on vcmo and vcmi at their ratios, in the fixture and the
   startup bench. The same step then read 0.62 and -0.53 mV (signoff sim, schematic, 2026-12-25).

Figures before and after the new generator
   The table sets the CI sign-off run of commit f1251f5 (first generator, reltol 1e-4, schematic) beside
   step runs of the new generator alone (signoff sim of 2026-12-25, schematic, gear, reltol 1e-3, xtrtol
   7, before the amplifier and layout changes) and the CI sign-off run of commit 2e40df2 (new generator,
   amplifiers with the 6 uA input pair, the first-integrator array extracted from its layout).

   .. list-table::
      :header-rows: 1

      * - figure
        - f1251f5, CI
        - new generator alone
        - 2e40df2, CI
      * - range A corner, tt / ss_cold / ff_hot (Hz)
        - 250.08 / 249.62 / 250.25
        - 250.11 / 249.67 / 250.30
        - 249.62 / 249.22 / 249.77
      * - range A DC gain, tt / ss_cold / ff_hot (dB)
        - -0.072 / -0.106 / -0.045
        - -0.071 / -0.105 / -0.044
        - -0.089 / -0.128 / -0.059
      * - range B corner, ss_cold (Hz)
        - 62.598
        - 62.609
        - 62.494
      * - range B DC gain, ss_cold (dB)
        - -0.034
        - -0.033
        - -0.045
      * - ripple rejection, worst sample, ss_cold (dB)
        - 69.2
        - 72.7
        - 76.3

   With the new generator alone the corners move by 0.012 to 0.020 % and the gains by at most
   0.0014 dB, within the 0.05 % and 0.005 dB asked of the change. The larger moves in the last column
   come from the later changes. The drawn array adds 204 and 206 fF of wiring in parallel with each CA
   and about 1.2 fF to each Cin and Cfb unit, and its charge gain reads 0.25 % under the schematic's, so
   the corners read 0.16 to 0.19 % lower. The gains read 0.011 to 0.022 dB lower, and no run separated
   how much of that comes from the amplifier change and how much from the extraction. The ss_cold step
   of the new generator alone is the run made after the operating-point hints, which read the same
   corner as the run before them.

Time points of the whole-filter transient
   A 64-clock range A record at tt (step_a cut to 0.5 ms, signoff sim, extracted array, 2026-12-25, seven
   runs sharing the cores) took 69,886 Newton iterations, 13,665 accepted and 4,764 rejected time points at
   gear, reltol 1e-3 and xtrtol 7. About 100 of the 229 points of a clock fall in the 100 ns after each
   clock edge. A tmax of 1 or 2 us, itl4 30, abstol 1e-10 or vntol 1e-5 left the iterations within 4 %,
   and the schematic array in place of the extracted one took 69,014, so neither the step cap, Newton
   failures nor the extracted wiring set the cost. xtrtol 12 took 57,794 iterations, trapezoidal
   integration 48,496, reltol 2e-3 52,184 and chgtol 1e-13 41,273, with 2,162 rejected points. chgtol is
   the floor below which a step's allowed charge error stops shrinking with the charge (reltol times
   chgtol), so at the default 1e-14 the small nodes of the phase generator and the switches held every
   step to 0.01 fC.

   Fix: the nominal step decks ran at chgtol 1e-13. The whole 400-clock range A step at tt then took
   280,649 iterations, 55,588 accepted and 14,715 rejected points, against 469,981, 92,294 and 32,198 at
   the default, and 737 s of CPU time against 1292 s, both runs made at the same time with nine runs
   sharing the 8 cores (signoff sim, extracted array, 2026-12-25). The same step then read 249.61, 249.22
   and 249.77 Hz and -0.0891, -0.1276 and -0.0592 dB at tt, ss_cold and ff_hot, against 249.62, 249.22 and
   249.77 Hz and -0.089, -0.128 and -0.059 dB in the CI run of commit 2e40df2, and the range B step
   62.485, 62.493 and 62.469 Hz and -0.0358, -0.0447 and -0.0306 dB against 62.487, 62.494 and 62.468 Hz
   and -0.036, -0.045 and -0.030 dB (signoff sim, extracted array, 2026-12-25). chgtol 1e-12 stopped with
   a too-small step at tt, 0.988 ms into the record. The ripple bench keeps the default, because its
   residual of a few uV moved with the floor: its two ss_cold samples read 75.44 and 70.09 dB at chgtol
   1e-13 against 76.32 and 78.71 dB at the default (ripple, signoff sim, 2026-12-25). The settled range A
   step of make mc also took chgtol 1e-13 at first, and two of its first three mismatch samples at tt
   stopped with a too-small step, at 3.340 ms (78 ns after a clock rise) and 5.125 ms (24 ns after a clock
   fall), where one of ten had stopped at the default (3.496 ms, 70 ns after a clock rise, make mc on
   commit c51ec71). Every such stop came inside the phase generator's burst after a clock edge, and the
   node behind it is not known. The settled steps therefore keep the default. After the top sources grew,
   the CI run of commit aa52925 also stopped the range B step at tt at 2.320 ms with chgtol 1e-13, where
   the same deck had run at every corner with the smaller top sources. Range B went back to the default,
   where it then ran at every corner and read 62.486, 62.494 and 62.469 Hz (step_b, signoff sim,
   2026-12-25), and only step_a and the offset bench keep chgtol 1e-13, step_a having run at every corner
   in that CI run and the offset bench in all 230 mismatch samples of that run and of make mc at tt and
   ss_cold.

   xtrtol 12 together with chgtol 1e-13 was tried next on the whole range A step, in a scratch copy of
   commit b6bcd69 (signoff sim, extracted array, 2026-12-25, four step runs sharing the 8 cores). At tt it
   took 436 s of wall time against 567 s for the deck as it stands (commit e949f44), run beside it, and
   read 249.61 Hz and -0.0892 dB as before, and at ff_hot 249.78 Hz and -0.0591 dB. At ss_cold it stopped
   with a too-small step at 1.156 ms, so the step keeps xtrtol 7. The run of the deck as it stands took
   565.6 s of user CPU time, which is T on this machine with three other runs beside it.

   Trapezoidal integration was tried next on the whole range A step with the new generator, at reltol
   1e-3, xtrtol 7 and chgtol 1e-13 as the deck stands otherwise, in a scratch copy of commit b320e4e
   (signoff sim, extracted array, 2026-12-25, eight runs sharing the 8 cores). At tt it took 236,157
   iterations and 54,258 points against 280,649 and 55,588 with gear, and read 249.73 Hz and -0.0764 dB
   against 249.61 Hz and -0.0891 dB, a move of 0.048 % and 0.0127 dB, beyond the 0.005 dB asked of a
   change of settings. At ff_hot it stopped with a too-small step at 58.65 us, and the ss_cold run was
   stopped by hand once ff_hot had failed. The step keeps gear.

   How much of T the generator's two delay chains take was measured on a 64-clock record of the range A
   step at tt (0.52 ms, scratch copies of commit 1496362, signoff sim, extracted array, 2026-12-25, seven
   runs sharing the 8 cores). As the deck stands it took 43,638 iterations, 11,095 points and 109.3 s of
   analysis time. A profiling copy with ideal 8 ns pulses on d1 and d2 in place of the 24 chain devices,
   keeping the gates and line drivers, took 29,002 iterations, 8,146 points and 67.1 s, 0.61 of the time.
   Device evaluation was 87 and 86 % of the analysis time. Scaled to the 400-clock record that is about
   345 s beside three other runs and about 275 s alone (against 448 s alone, below), so only a generator
   whose delays cost next to nothing would bring T under 5 min; every cheaper delay tried so far stopped
   the transient (Ramp and sense delays stalled the whole-filter transient). The rest is the
   switched-capacitor network and the amplifiers settling after each phase edge at reltol 1e-3, which
   xtrtol 12, chgtol 1e-12 and trapezoidal integration could not loosen without a stop or a moved figure.
   About 27 points fall in the 20 ns after each clock edge, 55 of the 138 points a clock, where the bench
   clock's pulse corners, the divider's bridge events and the clkf and early-phase edges each restart the
   step small. On the same 64-clock record, a 1 ns bench clock edge in place of 5 ns, 1 ns bridge edges
   in place of 200 ps, and both, took 41,539, 41,281 and 39,726 iterations against 43,638 (profiling
   copies, not product changes), at most 9 % fewer. run_time stays on the open list with these attempts.

   Alone on the 8 cores, with nothing else running, the whole range A step at tt took 448 s from the
   start of its deck to the end of its log (signoff sim, commit 04304e4, extracted array, 2026-12-25),
   and read 249.61 Hz and -0.0890 dB as before. That is T on a quiet machine, against the 5 min aimed at.

   The same deck, run as the model bench's own transistor step at tt (signoff sim model on commit
   fc3ac52, 2026-12-26, nothing else running), took 316 s from its deck to the end of its record, with
   the same 249.61 Hz and -0.0890 dB, and inside the CI run of commit 126978e each range A step took 298
   to 330 s with other runs beside it. The deck and its figures did not change, so the machine ran about
   1.4 times faster that day. The CI run then took 1662 s, within the 30 min aimed at, and T stays over
   its 5 min.

Offset bench cost
   A mismatch sample of the offset bench took about 220 s of CPU time at reltol 1e-4 with xtrtol left at
   1, too slow for 100 samples at each corner. With xtrtol 7 and chgtol 1e-13 it took 30,756 and 30,594
   iterations against 87,281 and 87,308 for samples 1 and 2 at tt, and their offsets moved from -1.1684
   and 0.0226 mV to -1.1620 and 0.0223 mV. The bench without mismatch then read -0.0013 to -0.0019 mV at
   the three corners, against -0.0014 to -0.0017 mV before (offset and offset_floor, signoff sim,
   extracted array, 2026-12-25).

Start-up bench operating point at the crossings
   After the top sources grew to 64u/2u, make crossings (commit 5127bd8) read the reset rows far off at
   ss, -20 C with 1.32 V (vcmo 75.4 mV, vcmi 109.4 mV, outputs -77.8 mV) and with bcs passives at 1.08 V
   (23.5, 34.1 and -30.8 mV). In both runs gmin and source stepping failed and ngspice fell back to a
   transient operating point, from which the references had not settled by the end of reset. itl1 5000
   in place of 1000 let the operating point at 1.32 V converge, and the rows read 0.005 mV and 0.012 mV
   there. With bcs passives it still fell back and read the same, and 100 gmin and source steps made both
   crossings fail outright (startup, signoff sim of the crossings configuration, 2026-12-25). The three
   sign-off corners converge without the fallback.

   The fallback transient runs 10 us by default, less than the references need to settle from where it
   starts. Fix: the bench sets it to 300 us (optran), which changes nothing where stepping converges.
   With bcs passives the operating point still fell back, and the rows then read vcmo -0.019 mV, vcmi
   -0.019 mV and the outputs -4.58 mV, with the bias start-up at 87.5 us (startup, signoff sim of the
   crossings configuration, commit e949f44, 2026-12-25). make crossings then ran on commit e949f44 with
   every row met at every crossing (crossings/results.md).

Reset fought the references
   In reset the amplifier outputs were tied to vcmo while cmfb was forced to vbcm. At cmfb = vbcm an
   amplifier pushes 44 nA a side into outputs held at vdd/2 at tt, 119 nA at ff_hot, 7.5 nA at ss_cold
   and 76 nA at ff_hot and 1.08 V (a scratch .op bench, signoff sim, schematic, 2026-12-25), which the
   0.5 MOhm ladder turned into 80 mV on vcmo at tt. Shorting the outputs to each other alone, which was
   proposed next, leaves nothing to set their common mode, and the reviewed proposal found it 0.27 to
   0.41 V above vcmo. Fix: each CMFB ties its outputs in reset to a divider of its own, two rhigh legs of
   about 80 kOhm switched by rst, which draws about 15 uA in reset only. The startup bench at tt then
   read vcmo 0.012 mV and vcmi 0.030 mV from vdd/2 and vdd/4 through reset, and the outputs 0.97 mV from
   vcmo (signoff sim, schematic, 2026-12-25).

Divider bench and reset test
   rtl/aalf_divider_tb.sv judges every clkf pulse exactly against a reference schedule of its own. The
   release edge is the first clk rising edge that finds rst_n high after it was low. The divider starts
   two edges later on a terminal edge that passes no pulse, and each terminal edge places the next one 1
   edge later in range A or 4 in range B, with the range that range_sel had two edges before. So the
   first whole pulse after a reset comes on the fourth rising edge from rst_n's rise in range A and on the
   seventh in range B. Inputs move only on a grid offset half a slot from clk period / 250, at least
   15.625 ns from any clk edge, and a closer change counts as a failure. The bench judged 82540 clk
   pulses and 33650 clkf pulses with no failure (`signoff sim signoff/aalf.toml divider`, 2 s,
   2026-12-26). The reset test runs one divider in each range from time zero with clk low and rst_n low,
   then four resets with assertion and release in each pair of clk phases, and samples clkf at every
   change and on a 31.25 ns grid, 33518 samples with no unknown.

   Mutations of the design in scratch copies, not committed, were each caught: the kit clock gate
   replaced by an AND gate (shortened and extra pulses), one range or release synchroniser stage
   removed, the range polarity swapped, a count of three, the gate clocked on the inverted clk, and the
   gate enable without rst_n (unknowns in both tests). The planted fault, the range taken at every
   count, gave 1979 failures (193 missing, 1786 extra).

   Two faults of the bench itself were met. vvp 13 crashed with a segmentation fault in ``$random`` on a
   seed held in an automatic task. Fix: the seed is a module variable. A stimulus task waiting on
   ``@(posedge clk)`` sometimes ran before the reference's edge block and read the previous edge's
   time. Fix: the reference triggers an event at the end of its edge block, and stimulus waits on it.

Divider through the stock flow
   flow/run.sh takes the divider through the kit's stock OpenROAD flow (ihp-sg13g2, the kit's Liberty of
   revision 0.1.4 in place of the platform's older copy, CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1).
   flow/slack.tcl then loads one corner's Liberty at a time with the flow's OpenRCX parasitics and a 5 %
   derate. The run gave 0 routing violations and a worst slack of 0.264 ns at the slow corner and
   0.111 ns at the fast one, both hold between synchroniser flip-flops, in 42 s (`signoff sim
   signoff/aalf.toml flow`, on the files of commit ad37b96, 2026-12-26). Setup slack is
   7809 ns, since the clock is 128 kHz. The reset's removal check has 0.55 ns at the slow corner.
   clkf is a -combinational generated clock on the gate's GCLK pin, and its only sink is the port.

   The core is 53.76 by 56.7 um (112 sites by 15 rows) with the cells at about 22 %, because the stock
   grid's TopMetal1 and TopMetal2 stripe pairs need 53.6 um each way. A 30 um core and one of 111 sites
   stopped pdngen with PDN-0185. The ring takes 16.5 um outside the core, so the die is 87.36 by
   92.4 um (8072 um2), and the 35 cells take 667.7 um2. The margins are rounded up to the track grid,
   and at the bottom to a whole row, where the core's corner snaps to rows counted from the die's
   origin (IFP-0028).

   With the platform's own tracks, detailed routing took 19 iterations and 54 s and stayed at 2
   violations until its last iteration. With tracks on the cells' grid (0.48 by 0.42 um) and a 0.3
   layer adjustment it took about 4 s.

Measurement
-----------

Step fit with a free offset
   A fit that also frees an output offset building up with the section's dynamics cannot tell it from the
   step's own final value after a single step from rest. For 10 uV rms of error on a 0.2 V step the gain
   spread is 0.13 dB at 5.1 kHz prefilter and 2.9 dB in range B. The step measurement therefore fits no
   built-up offset, and the fit raises when its gain spread exceeds 0.02 dB or its corner spread 0.1 %.
   Without mismatch the differential offset of the step benches is zero by symmetry. An offset left in the
   record reads as gain (10 mV on a 0.2 V step reads as +0.42 dB), so the step rows are not run with
   mismatch.

Ripple fit without the common-mode tails
   The ripple fit carried the filter's own settling after release but not the summing nodes' common-mode
   tails, exp(-t/tau) with tau = CA/Cfb = 115 clocks (integrator 1) and CB/(C2 + CQ) = 29 clocks
   (integrator 2). Mismatch converts part of each to the differential output. On a synthetic record the
   other columns took most of such a tail, and 1 mV of it at release still read 1.8 uV (115 clocks) or
   2.4 uV (29 clocks) of 1 kHz ripple, against 100 uV at 46 dB and 10 uV at 60 dB. Fix: one column for
   each tail, its time constant given to the measurement as the clock period and the capacitor ratio.
   Such a tail alone now reads at the record's own floor, and 150 uV of ripple under a 3 mV tail of either
   sign reads within 1 %. The fit's constant, the output's DC level with every tail gone, is printed as
   output_dc_mv.

Binary records and make variables
   A record holding binary bytes stopped every measurement with a Python traceback, because the reader
   decoded it as text before any check. The reader now takes the bytes, rejects NUL bytes and anything
   that is not ASCII as binary data, and every command turns an error it did not foresee into one line on
   stderr with exit code 1 and no figure. A test feeds a missing, empty, binary, non-ASCII, garbled,
   ragged and headerless record to each command. ``make sim TEMP=abc`` said that abc was outside the
   range, because one Python call both parsed and compared, with its error hidden. The variables are now
   checked in a target of their own before anything is installed or built, with "not a number" and "outside
   the allowed range" told apart (NaN counts as not a number).

Offset row with integrator 1 alone, unexplained
   The offset bench took integrator 1's error charge alone, and neither the bench nor the configuration
   said why that suffices or how far the bench itself is from zero. At DC integrator 1's charge balance
   fixes v2 = (cin vin + error1)/cfb, so integrator 2's error charge is balanced by v1 (v1 = v2 -
   error2/c2 with c2 = cq) and reaches the output only because v1 moves OTA1's summing node by v1/A,
   which integrator 1 takes as input through (cin + cfb)/cfb. Fix: the bench records integrator 2's output
   too, and the measurement reads its error charge from (cb + cq) w2[n+1] = cb w2[n] + c2 v1[n+1] + error,
   since integrator 2 does not delay. Over 30 mismatch samples the output offset read a sigma of
   1.806 mV, integrator 2's shift of v1 a sigma of 1.81 mV, and that shift referred to the output at 66 dB
   a sigma of 0.0018 mV against the 0.3 mV of its row (offset bench, signoff sim, tt, 30 samples,
   2026-12-25, schematic). Without mismatch the same bench read 0.0000 mV for both figures, with the
   sampled v1 and w2 within 20 nV of zero (offset_floor, signoff sim, tt, 2026-12-25). That floor holds by
   symmetry, since ngspice solves both halves alike, so it bounds the bench's own asymmetry and not the
   integration error of a mismatched sample. The slope of 16 uV a clock that had been seen at reltol 1e-4
   did not appear in this bench.

Offset figure with integrator 1's share alone
   The offset row asks for each amplifier with its switches, referred to the output, while output_mv held
   integrator 1's error charge alone and integrator 2's share stood in a row of its own. Fix: output_mv
   is now the sum of both shares of each sample, and int1_output_mv and int2_output_mv print the two
   parts. offset_int2 stays as the evidence that the second share is small. Working integrator 1's
   charge balance through with its summing node at -v1/A gives v2 = (cin vf + error1 - (cin + cfb)
   v1/A)/cfb, so a shift of v1 reaches the output with the sign opposite to the one that int2_output_mv
   had printed. The sign is corrected, which moves no sigma. The second share is still referred at the
   66 dB floor of the gain budget, where the amplifiers give 80.6 to 85.7 dB, so it is overstated about
   twelvefold and stays under a thousandth of the first. The CI run of commit 126978e read a sigma of
   1.555 mV for the sum over its 30 samples and 0.0014 mV for the second share. The 100-sample offset
   sweeps in mc/results_a.md ran before this change and hold integrator 1's share alone; they were not
   run again.

Output kicks at the phase edges unchecked
   At the end of the ss_cold range A record the differential output falls by about a fifth as p1 rises,
   and again as p2 starts, while CQ and Cfb come back from vcmo onto v2 against the 1 pF load. It
   recovers within a few hundred ns, so the output is settled where the ports table says, at the end of
   p1, but no row held that. Fix: measure.step prints output_end_change_uv, the largest peak-to-peak
   change of the output over the 0.5 us that end 50 ns before each p1 falling edge (the instant at which
   the step fit samples), over every p1 of the record, and rows output_hold_a and output_hold_b hold it
   to 60 uV, 0.01 % of the full scale, at every corner. Applied to the ss_cold range A record of
   signoff sim step_a at ss_cold on commit ddec373 (2026-12-26, 4 min 59 s alone), the new measurement
   read 0.116 uV, with the deepest kick, at the last p1 rise, taking the output from 205.5 to 163.3 mV. The record holds about one solver
   point in each window, because the step takes 0.5 us time steps there, so the figure is the change
   between the points that ngspice kept.

Datasheet plots
   The first step plot drew the whole differential output, and its kick of about 40 mV at every clock
   filled a band that hid the curves. The step plot now shows the output at the ADC instants, 50 ns
   before each p1 falls. In the step records the model's first p1 after the step falls at 23.44 us and the
   transistors' at 46.90 us in range A, and in range B the model leads by one range B clock (31.25 us).
   The step fit reads each record from its own p1 edges, so no figure moves, and at the plot's scale the
   curves lie on one another. tools/datasheet_plots.py, drawing from the CI run of commit 32fa3b9 (2026-12-26),
   made 276 model runs in Icarus, two at a time, in 297 s, most of them the 1 Hz tones and the 51 alias runs, and its alias response at
   127.95 kHz equals the alias row of the run at every corner.

First-integrator array layout
-----------------------------

Via4 spacing at the integrator-output straps
   The first GDS from layout/aalf_int1_array.py failed V4.b at 26 places (kit DRC through ``signoff run
   signoff/aalf_int1_array.toml --only drc,lvs,pex``, 2026-12-25). Cause: the two Via4 that join each row's
   bottom plates to the v1 strap were 0.4 um apart on centre, which leaves 0.21 um against the 0.22 um
   rule. Fix: 0.5 um on centre.

Wire estimates refused by LVS
   The same run failed LVS because the cell's schematic held its wire-estimate capacitors, which LVS
   counts as ideal elements that can't be drawn. Fix: the wire estimates left cells/aalf_int1_array.spice,
   whose every bench now simulates the extracted netlist with its drawn wiring instead.

Switched nets coupled onto the summing-side plates
   In the first extraction every Metal3 track below the array ran its full 285 um width, in an order
   that put switched nets side by side. The extracted netlist held 19.2 fF from afbn to bp, 19.2 fF from
   afbp to ainn and 19 to 29 fF between each other pair of neighbours. bp carries the charge of cinp and
   cfbp into sump, so 19 fF switched from v2p to vcmo each clock acts as a tenth of cfb fed back from the
   wrong side. Fix: the summing-side nets (sump, sumn, bp, bn) sit nearest the array, vcmi, vss and vcmo
   lie between the floating input plates, the feedback plates and the driven nets, these three span
   every tap as shields, every other track ends at its own taps, and the right-hand summing-node straps
   end inside the array. After the change the largest coupling from a plate of one side onto bp or bn
   was 0.16 fF, and the wiring capacitance fell from 1900 to 1527 fF (signoff pex, 2026-12-25).

Charge-gain bench read low
   The first charge-gain bench integrated the currents of the sources that hold the summing nodes with
   ``meas ... integ`` over the saved points. It read 0.9897 on the schematic at tt with 0.2 V, 0.967 with
   2 mV, and 0.9717 in a scratch copy with ideal switches, where the exact answer is 1. Cause: the
   integral over the saved points misses part of the switching spikes. A finer time step did not change
   it (0.9898). Fix: each source current is mirrored by a current-controlled current source onto a 10 pF
   bench capacitor, so the simulator integrates it with its own charge control. The schematic then read
   0.9999 at tt, ss_cold and ff_hot, and the ideal-switch copy 0.99996 (int1_array bench, signoff sim,
   2026-12-25).

Charge-gain operating point
   The first sign-off run of the array noted that the bench's operating point had converged only by
   ngspice's transient fallback. Cause: every phase was low at t = 0, so the plates had no DC path. Fix:
   p1 and p1e start high.

Offset from wiring that was not mirrored
   With the drawn array in the whole filter, the offset bench without mismatch read 0.85 mV at tt,
   0.53 mV at ss_cold and 1.46 mV at ff_hot against a limit of 0.3 mV (offset_floor, signoff sim,
   2026-12-25), where the schematic reads 0.0000 mV. Cause: the two sides were wired differently. Rows of
   CA belonged to one side each, the outer rows next to the dummy ring were side p, the switches sat in
   one row in netlist order, and each track ran the full width. The extracted netlist held 75.3 fF from
   sump to vss against 45.5 fF from sumn, 0.17 fF from p1e to bp against 0.02 fF to bn, and 0.15 fF from
   rst to sump against 0.02 fF to sumn. A clock line that couples 0.1 fF more onto one side's floating
   plate moves 0.12 fC a clock, about 0.6 mV at the output. Fix: side n is drawn as the mirror image of
   side p about the array's vertical centre line, PCells included. Every row but the centre row is half
   p and half n, alternating from row to row. The switches of side p and their tracks sit in the left
   half and their twins in the right half at the same heights, the shorting switches straddle the line,
   and the summing-node tracks and the v1 lines swap halves at the line through a one-layer bridge. The
   extracted pairs of mirrored couplings to the phase lines now agree to the netlist's printed digits, the
   largest difference of any mirrored pair is 0.03 fF (sump and sumn to vss, 67.3 fF each), and the
   offset read -0.0014 mV at tt, -0.0017 mV at ss_cold and -0.0017 mV at ff_hot (offset_floor,
   2026-12-25). The wiring
   capacitance rose from 1527 to 1658 fF, mostly between sump and sumn (112 to 177 fF), where it does
   not move charge, and the extracted charge gain fell by 0.08 %, from 0.99824 to 0.99746 at tt.

Charge-gain bench blind to a feedback unit on the input
   The charge-gain bench held the input at +V and v2 at -V differential, so vfp and v2n sat at the same
   level. A Cfb unit switched from vfp in place of v2n then moved the same charge, and in a scratch copy of
   the schematic with both Cfbp switches fed from vfp the bench read 0.99978 at tt and passed (int1_array,
   signoff sim --schematic, 2026-12-26). The same blind spot was found while writing the second array's
   bench. Fix: v2 is held at half of V, and the charge per clock is divided by the mean of the two levels.
   The same slip then read 1.1664. The drawn array reads 0.99731, 0.99756 and 0.99707 at tt, ss_cold and
   ff_hot, and the schematic 0.99992, 0.99987 and 0.99994 (int1_array, signoff sim, 2026-12-26).

Startup bench stopped at ff_hot at the loose settings
   The first whole CI run of the new generator (clean clone of commit dca6399, 2026-12-25) stopped the
   startup bench at ff_hot 25.4 us into its record, with a too-small step at the restart bias's
   reference node, while three biases restarted at once. That bench had been moved to the whole-filter
   benches' reltol 1e-3 with xtrtol 7. Back at reltol 1e-4 it ran through at tt and ff_hot, but at
   ss_cold its operating point fell back to a transient one and the reset rows read 60.6, 88.0 and
   -68.4 mV. Fix: reltol 1e-3 with xtrtol left at 1. Every row of the bench was then met at tt, ss_cold
   and ff_hot, in 191 to 205 s (signoff sim, schematic, 2026-12-25). The same CI run also noted that the
   operating points of one ripple sample at ss_cold and of the stability, saturation and swing benches at
   ss_cold converged only through ngspice's transient fallback. Their figures were within their rows.
   The cause in the three OTA load benches is described under 'OTA load benches at ss_cold on a
   transient operating point'. The ripple sample's was not looked into.

Amplifier layout
----------------

layout/aalf_ota.py draws the amplifier once from the kit's multi-finger PCells. Each row is one PCell
whose source and drain columns are wired to Metal2 buses, Metal3 lanes join the blocks, and Metal4 carries
the boost inputs and vbnc across. The figures below come from the kit's two decks through ``make layout``
and from ``signoff extract`` and ``signoff run signoff/aalf_ota.toml``, all on 2026-12-26.

Lone via pads under the minimum areas
   The first GDS broke M1.d, M2.d, M3.d and M4.d at 40 places, each a via of a lane's end or of a stack
   whose pad of 0.3 by 0.3 um (0.09 um2) met no line on its own layer. Fix: every via pad is 0.3 by
   0.5 um (0.15 um2), above the 0.144 um2 of Metal2 to 4, and the Metal1 pad 0.26 by 0.36 um.

pSD gap between the rows of a shared strap
   Two PMOS rows that face each other across one gate strap leave 0.86 um between their active areas, and
   their PCells' own pSD then lay 0.26 um apart against the 0.31 um of pSD.b. Fix: one pSD rectangle
   spans both rows and the strap between them. The strap poly was p+ already under each PCell's pSD.

Folding-node lanes against the input pair's columns
   With the foldp and foldn lanes at 2 um from the centre line, the Via2 pad of each lane on the input
   pair's buses lay 0.08 um from the Via1 pad of the pair's drain column at 2.38 um (M2.b). Fix: the lanes
   run at 1.2 um from the centre line, between the tail column at the centre and those drain columns.
   The first GDS had also put the inp and inn buses in the input pair's channel 0.2 um apart (M2.b),
   and they now lie 0.7 um apart on centre.

Folding nodes shorted in the sink channels
   The first LVS found foldp and foldn one net. Cause: each channel between two sink rows held the vss
   bus and one fold bus for both nodes, on the view that foldp's column sits left and foldn's right. In
   the rows ordered BA the columns are the other way round, and each fold bus, drawn from its column to
   its own lane near the centre, then crossed the other's. Fix: three buses a channel, each node on its
   own height.

foldn lane short of its bus
   The same LVS found the inp device's units of the upper input row on a net of their own. Cause: the
   foldn lane started at the height of the foldp bus, 1.6 um below the foldn bus of the upper input row.
   Fix: each lane starts at its own node's bus.

Boost wells left floating
   The same LVS found the PMOS of both boost amplifiers with their bodies and the aux tails' sources on
   two nets of their own. Cause: each boost amplifier sits in its own well inside a ring of ties, which
   nothing joined to vdd. Fix: a Metal3 lane from the ring of the top sources to each boost well's ring.

Mirror gate strap short of its column
   The boost amplifiers' NMOS pair (diode and load on one gate) came out with the gate on a net of its
   own. Cause: the strap's Metal1 line ended at the last gate contact, 1.2 um short of the auxmir column
   that it should meet. Fix: the line runs on to that column.

Middle of the sinks over 20 um from a substrate tie
   The project's own rule script found the middle 10 um of the NMOS cascodes and of three sink rows
   farther than 20 um from any substrate tie (LU.b), because the only tie was the ring about the whole
   cell, 25 um from the centre line. The kit's deck passed them, because it flags an n+ area only where
   no part of it lies within reach (Kit rule script, below). Fix: a substrate tie between the two NMOS
   cascodes on the centre line, joined by Metal1 to the middle vss column of the first sink row. The
   cascodes moved 0.3 um apart for it. The script then found no violation.

Folding nodes wired unlike each other
   After the channel fix the extraction held 25.26 fF on foldp against 26.06 fF on foldn, and 8.57 fF from
   foldp to vss against 9.74 fF from foldn. Cause: the channel buses lay vss, then one fold node, then
   the other, with the near node swapped from channel to channel. That swap followed the rows' order, so
   the long buses of the BA channels were always foldn's near vss. Fix: the vss bus runs between the two
   fold buses, which swap sides from channel to channel. The totals then read 26.74 and 27.02 fF, and the
   largest difference of any pair of mirrored couplings is 0.79 fF (fold node to vss). Of the other pairs
   inp and inn differ by 0.29 fF and topp and topn by 0.24 fF in total, and the boost, cascode-gate and
   output nets by 0.003 fF or less. The offset bench without mismatch read 0.001 mV at tt with the
   extracted amplifier (offset_floor, signoff sim, 2026-12-26).

Extraction refused before the merged netlist existed
   ``signoff extract`` reads the configuration's ``extracted`` path and stops when the file is missing,
   which is always so on a clean clone, because that file is made from the extraction. Fix:
   signoff/aalf_ota.toml takes the path from a [vars] entry, and make sets it to "" with ``-D merged=``
   while it extracts, with ``--out`` so that it leaves the run folder of the configuration alone.

Fingers merged into one device per instance
   The extraction gives every finger as a device of its own, 188 an amplifier with the 32 dummy fingers,
   so the whole filter would simulate about 575 MOS devices against 241. tools/merge_fingers.py folds
   the fingers of each schematic instance back into one device with the instance's name, terminal order,
   total width and finger count, and adds each finger's drain and source areas and perimeters to the side
   that its nets reach. It matches fingers by model, length, gate, body and the pair of diffusion nets,
   drops fingers whose four terminals share one net, and stops on any finger or instance that it cannot
   match exactly. signoff simulates the result through the cell's ``extracted`` key and checks itself
   that it matches the schematic and holds at least half of Magic's wiring capacitance. A 64-clock range A
   step at tt with the merged amplifier took 43,515 transient iterations in 73.4 s of analysis time, and
   with the unmerged extraction 43,829 iterations in 192.5 s, 2.6 times as long (signoff sim step_a cut to
   0.52 ms, scratch copy of this work, 2026-12-26, one run at a time). On scratch decks with the gate
   off, a merged device of two and of three fingers read 1.149 and 1.045 fF of drain capacitance against
   1.350 and 1.441 fF for the same fingers apart, and the same DC currents (ngspice, tt, 2026-12-26). The
   schematic instance is a device of the merged form, so the merged netlist keeps what the schematic
   simulated there.

Transient operating point of the gain bench at ss_cold
   With the extracted amplifier the first operating point of the gain bench's clocked transient at
   ss_cold fell back to a transient one, which signoff notes, and in the CI run of commit f0dc0ae so did
   the same point of the stability, saturation and swing benches at ss_cold, which share the load
   fixture. It sets only where the 172 us transient in reset starts, as under 'OTA load benches at
   ss_cold on a transient operating point', and the closed-loop .op runs after it converged. The gain
   then read 85.654 dB against 85.657 dB on the schematic, the saturation margin 58.249 mV against
   58.250 mV, and the output ranges and margins moved by at most 0.9 mV and 1 deg against the CI run of
   commit f43bc5b. That was not looked into further.

Second-integrator array and prefilter
-------------------------------------

Both blocks have a configuration of their own with one row, run on the schematic until they are drawn.

Second array's charge bench blind at equal levels
   The first version of benches/int2_array_charge.sp held v1 and v2 at equal differential levels, so v1n
   and v2p sat at one level, and with the CQn unit moved onto C2n's switch it read 0.99981 and passed
   (schematic, tt, 2026-12-26). Fix: v2 is held at half of v1, and the charge per clock is divided by the
   mean of the two levels. In a scratch copy of the schematic the slips tried then read 0.667 (a top
   plate of C2 or CQ on vcmi, vcmo or bn), 1.167 (CQn sampling v1p, or CQp's switches fed from v1n), 0.833
   (C2p sampling v2p) and 0.333 (C2n's switches fed from v1n, the crossing lost), every one outside 0.99
   to 1.01, and the clean schematic 0.99992, 0.99988 and 0.99995 at tt, ss_cold and ff_hot. One CB unit
   short on one side read 1.0086, inside the row, as one CA unit does for the first array.

Mismatch sweeps
---------------

Phase margins with mismatch not measured
   make mc RANGE=A ran the stability bench with 10 mismatch samples at each corner (commit c51ec71,
   2026-12-25), and every sample failed with 'not negative feedback' (loop phase 107 deg at tt, -125 deg at
   ss_cold, -168 deg at ff_hot at the lowest frequency). Cause: the bench holds each summing node at vcmi
   through a 1 TH inductor, which leaves the differential loop open at DC, so a mismatch offset times the
   open-loop gain rails the outputs and the loop is probed at a wrong operating point. Without mismatch
   both halves are alike and the outputs stay put. Fix: a voltage-controlled source behind each break
   sets the held level of each summing node to vcmi minus or plus half its OTA's differential output.
   That closes each differential loop at DC with unity gain and keeps the summing nodes' common mode at
   vcmi. At 10 Hz a break carries about 1e-5 of its integrating capacitor's current. In the filter the
   charge balance of integrator 1 puts v2 at twice OTA1's offset and v1 at a few offsets, so its outputs
   sit a few mV from their common mode at DC, against about one offset in the bench. Halving that
   feedback in a scratch rerun of the sample with the lowest margin (tt, sample 7), which puts the
   outputs at twice the offset, moved both differential margins by at most 0.0004 deg. The transient of
   that rerun also started from a converged point, where the signoff run's had fallen back (see 'OTA
   load benches at ss_cold on a transient operating point'), and it read the clocked common mode 0.26 mV
   higher.

   With the loop closed, one of three samples at tt still failed (loop phase -90.1 deg at 10 Hz), and all
   three read the loop gain at 100 Hz 11 to 23 dB below the nominal. Cause: the bench read each
   differential loop on the p side alone. With mismatch the differential injection also moves the
   common mode, and at low frequency the common-mode loop (24 dB at 10 Hz in the held p2 phase) holds
   that back far less than the differential loop (80 dB) holds its own part, so one side mostly read the
   common mode. Fix: the differential loops are read from the difference of both sides' voltages and
   probe currents. In a scratch copy of the deck the failing sample then read 81.43 and 84.73 deg, with
   the nominal low-frequency gain, and without mismatch both readings agree within 1e-5 deg. With the
   cmfb holds still bisected, 1 or 2 of 10 samples at ss_cold stopped on a failed .op, which the change
   in 'OTA load benches at ss_cold on a transient operating point' removed.

   The nominal phase margins before (commit f8a80a9) and after (the change described here), from signoff
   sim of the stability bench (schematic, 2026-12-25), in deg:

   ==============  ===============  ===============  ===============
   loop            tt               ss_cold          ff_hot
   ==============  ===============  ===============  ===============
   OTA1            81.37, 81.37     83.33, 83.31     78.81, 78.82
   OTA2            84.70, 84.70     85.65, 85.64     83.34, 83.34
   CMFB1           87.24, 87.24     88.07, 88.08     86.63, 86.63
   CMFB2           90.04, 90.04     90.25, 90.25     89.96, 89.96
   boost, OTA1     72.37, 72.37     72.91, 72.94     71.09, 71.09
   boost, OTA2     72.46, 72.46     73.00, 73.02     71.18, 71.18
   ==============  ===============  ===============  ===============

   Read from the loop-gain records, the tt and ff_hot margins moved by at most 0.0002 and 0.0015 deg. At
   ss_cold they moved by up to 0.025 deg, with the output common mode 18 to 20 mV lower than before.

   With mismatch every sample gave a value (signoff sim mc/aalf_mc.toml stability, fixed seeds,
   schematic, 2026-12-25). The first three samples at tt read OTA1 81.43, 81.28 and 81.55 deg and OTA2
   84.73, 84.59 and 84.82 deg, and the runs of 10 samples read, in deg:

   ========  ===============  ===============  ===============  ===============  ===============
   corner    OTA1             OTA2             CMFB1            CMFB2            weaker boost
   ========  ===============  ===============  ===============  ===============  ===============
   tt        80.97 to 81.55   84.48 to 84.82   87.19 to 87.47   89.94 to 90.18   70.34 to 73.43
   ss_cold   82.83 to 83.51   85.36 to 85.79   88.00 to 88.38   90.13 to 90.44   69.99 to 74.29
   ff_hot    78.48 to 78.97   83.16 to 83.44   86.58 to 86.78   89.88 to 90.06   69.85 to 71.91
   ========  ===============  ===============  ===============  ===============  ===============

   Each amplifier's differential loop gain at 100 Hz stays within 0.6 dB of its nominal at every corner
   (81.59 to 82.54 dB at tt, 83.10 to 84.60 dB at ss_cold and 77.47 to 78.99 dB at ff_hot, both OTAs).

Phase margins with mismatch after the top sources grew
   make mc RANGE=A BENCHES=stability ran on commit 8332be5, with the closed DC loops merged onto the
   64u/2u top sources. At tt and ff_hot every sample gave a value, and at ss_cold 9 of 10 did, in deg:

   ========  ===============  ===============  ===============  ===============  ===============
   corner    OTA1             OTA2             CMFB1            CMFB2            weaker boost
   ========  ===============  ===============  ===============  ===============  ===============
   tt        80.97 to 81.55   84.48 to 84.82   88.74 to 89.10   90.85 to 91.15   70.33 to 73.43
   ss_cold   82.83 to 83.51   85.37 to 85.79   89.32 to 89.80   90.96 to 91.33   69.99 to 74.29
   ff_hot    78.48 to 78.97   83.16 to 83.44   88.37 to 88.64   90.90 to 91.12   69.85 to 71.91
   ========  ===============  ===============  ===============  ===============  ===============

   Sample 10 at ss_cold stopped because the closed-loop .op failed dynamic gmin, true gmin and source
   stepping, and the .ac runs that followed failed the same way. The sign-off tool then reports the
   row as not measured. Two remedies were tried on that sample and the sweep:

   * The same deck with plain Newton ahead of gmin stepping (optran 1 1 1) solved sample 10 and all its
     .ac operating points. Over the three sweeps, though, 6 of 30 samples then stopped (3 at ss_cold, 3
     at ff_hot), against 1 of 30 with plain Newton skipped, so the bench keeps skipping it.
   * A second .op with plain Newton after a failed first one was tried at tt in a scratch copy, with the
     first .op made to fail on purpose. ngspice then finished every analysis, but it prints an error for
     the failed attempt, and signoff sim ran no post-processing for that run and reported its rows as
     not measured. It was not kept.
   * Fixed-step stepping in place of the dynamic kinds was tried on sample 10 alone, by hand in ngspice
     on the sweep's own deck (make mc on commit 8332be5, 2026-12-25): 20 spice3 gmin steps with 20
     source steps (optran 0 20 20), and dynamic gmin stepping with 20 source steps (optran 0 1 20). Both
     failed the same .op. It was not changed.

   The failed sample stays in mc/results_a.md as a run that gave no value. The sample is a convergence
   failure of the bench, not a loop that was measured and fell short.

Mismatch sweeps after the top sources grew
   make mc RANGE=A BENCHES=offset ran 100 mismatch samples at tt and ss_cold on commit 6c6f896 (after
   the top sources grew, with the offset bench at xtrtol 7 and chgtol 1e-13) and every sample gave a
   value: sigma 1.638 mV at tt and 1.676 mV at ss_cold, against 1.56 mV from the 30 samples of the CI
   run of commit 2e40df2. The ff_hot sweep ran on commit 8332be5 and read 1.602 mV, every sample with a
   value.

   The settled range A step (make mc RANGE=A BENCHES=step_settled_a, commit 8332be5, at the default
   chgtol) gave 9 of 10 samples: corner 249.350 to 250.045 Hz and DC gain -0.1007 to -0.0788 dB. Sample
   7 stopped with a too-small step at 0.699289 ms, 70 ns after a clock rise, in the phase generator's
   burst like the stops in 'Whole-filter transient run time and aborted transients'. The sweep of commit
   c51ec71 had also lost one sample of 10 that way. Each sample took about 36 min of CPU time with seven
   other runs beside it.

   The ripple sweeps (make mc RANGE=A BENCHES=ripple:tt and ripple:ff_hot, side by side, commit 8332be5)
   gave every sample: 65.9 to 92.3 dB at tt and 63.0 to 87.0 dB at ff_hot, against 65.9 to 91.7 dB and
   63.0 to 87.8 dB on commit c51ec71, before the top sources grew. Their output DC read -2.56 to 1.95 mV
   and -2.09 to 2.21 mV. make mc RANGE=B was not rerun at first after the top sources grew, because its ten
   settled range B steps would take about ten hours of CPU time (a range B step took 1860 to 2044 s in
   CI, and the settled step records twice as long).

   make mc RANGE=B then ran on commit b320e4e (ten settled range B steps at tt, five at a time on the
   8 cores, about 41 to 45 min each, 2026-12-25). Every sample gave a value: corner 62.419 to 62.594 Hz
   and DC gain -0.04781 to -0.02428 dB, against 62.418 to 62.595 Hz and -0.04785 to -0.02449 dB on commit
   bb52d1d, before the top sources grew. The summing-node common modes read -1.06 to 3.49 mV (integrator
   1) and -12.63 to -3.42 mV (integrator 2) at the end of the record, and the shortest p1 pulse 3.8581 to
   3.8592 us.

make mc on a clean clone without the drawn array
   make mc RANGE=B on a fresh clone of commit 7702155 gave no value in any of its ten samples: each
   sample stopped with "there is no file build/gds/aalf_int1_array.gds", because the sign-off
   configuration reads the drawn first-integrator array and the mc target did not draw it (the earlier
   sweeps ran in trees where the GDS had already been drawn). Fix: make sim, signoff, mc and crossings
   draw the array first (make layout-gds), as .ci/run does.

Stability operating point from the clocked transient's end
   The stopped sample 10 at ss_cold was the bench's, not the loops': its clocked CMFB transient settled,
   and then the .op with the DC loops closed failed gmin and source stepping from ngspice's own initial
   guess. Fix: the closed-loop .op starts from the transient's last point. Every node of both OTAs,
   both CMFBs with their reset dividers, the bias and the integrators around them gets a nodeset whose
   level the transient writes with alterparam, and a reset reloads the circuit with the nodesets inside
   an .if, so the transient's own operating point does not see them. Plain Newton then goes first
   (optran 1 1 1 0 10u 0). With nodesets on fewer nodes (17, then 23) Newton failed in most samples or
   ended in NaN from the nodes left at 0 V, and gmin stepping took over, so samples failed in turn (10,
   then 9, then 1). With every node set, all 10 samples at each of tt, ss_cold and ff_hot gave a value,
   and every closed-loop .op of 39 runs (those samples, the corners without mismatch, the crossings and
   make mc) converged by Newton alone. Sample 10 reads 83.41, 85.71, 89.48 and 91.16 deg. Samples that
   ran both ways, and the stability and saturation rows at every corner and crossing, moved by at most
   0.01 deg, 0.01 dB and 0.001 mV. A sweep at one corner takes about 34 s on 4 cores, against 60 to 100 s.

Mismatch tables after the stability fix
   make mc RANGE=A BENCHES="stability:ss_cold step_settled_a:tt" ran the two sweeps whose tables had
   hidden the samples that ran, on commit ddec373 with the stability fix and the table's new columns not
   yet committed (55 min on 4 cores). The stability sweep at ss_cold gave 10 of 10 samples. The settled
   range A step at tt gave 9 of 10, corner 249.350 to 250.045 Hz and DC gain -0.10073 to -0.07881 dB, the
   same as on commit 8332be5. Sample 7 stopped again at 0.699289 ms with a 6.25e-19 s step, as before,
   and stays a listed miss. That run's post script also held the new output_end_change_uv figure of
   measure.step, which leaves corner and gain alone. mc/run.sh now marks a commit -modified when the
   tree has uncommitted changes to tracked files. The stability sweep at ss_cold then ran once more on
   commit 356b76c, with everything committed (32 s on 4 cores), and gave the same figures, so the
   table names that commit for it.

Model
-----

Prefilter pole and loss off the plan's figures
   The plan put the prefilter's pole near 5.1 kHz at tt and 3.36 kHz at ss_cold, and its DC loss
   R fs Cin at 0.7 % (1.0 % at ss_cold). The tone bench's block decks (benches/prefilter.sp, loaded by
   one unit of Cin a side, driven through 1 kOhm) read a pole of 4599.1, 3024.1 and 7814.6 Hz at tt,
   ss_cold and ff_hot, and a DC loss into the extracted first-integrator array, switched at 128 kHz, of
   0.919, 1.364 and 0.557 % (signoff sim tone at each corner, 2026-12-26, uncommitted tree on commit
   ddec373). The legs hold 176 squares of rhigh, where the old cell comment said 190, and with 60 pF
   the tt pole implies about 288 kOhm a leg, for which R fs Cin would be 0.74 %. Neither the gap to
   1360 ohm a square nor the loss above 0.74 % was looked into further. Nothing needed changing: the range A DC gain is -0.089 to -0.128 dB against 0.2, and the alias rejection is 24.2 dB
   at ff_hot against 20. The cell comment now gives the measured figures. At 127.95 kHz the .ac is
   within 0.00025 dB of a first-order section at the same pole, so the model's first-order prefilter
   holds there.

What the step fit's prefilter pole holds
   The step fit reads the chain's first-order pole at 3070.6 Hz at ss_cold (step_a), against the
   3024.1 Hz of the .ac. The difference is the sampling capacitor: each p1 it joins the prefilter
   emptied and takes the share k of its charge, so the prefilter's error decays by (1 - k) a^2 a clock
   rather than a^2, which adds k fs / 2 pi to the pole. With the ss_cold loss of 1.364 % the model's
   k is 0.00206, which adds 42 Hz and gives 3066 Hz. The model bench, which fits the model's step and the
   transistors' step alike, read 3066.0 against 3070.6 Hz at ss_cold, 4641.9 against 4650.2 Hz at tt and
   7858.8 against 7880.5 Hz at ff_hot (CI run of commit 126978e), where the .ac gives 3024.1, 4599.1 and
   7814.6 Hz. The fitted pole therefore holds the prefilter and the sampling capacitor's load, and the
   alias row depends on the .ac pole alone, which the tone bench prints at every corner.

Range B's prefilter loss is not a quarter of range A's
   The R fs Cin picture gives range B a quarter of range A's loss. With the model's share k and the
   exact steady state the ratio is 0.355 at a 5.1 kHz pole, because a range B clock of 31.25 us is about
   one time constant of the prefilter, so it does not recover fully between samples. The model's test
   checks the exact value.

Block decks of the tone bench
   The prefilter deck's .ac figures came out empty ('RHS invalid'): the vectors that meas creates stay
   in their analysis's plot, so the deck copies them to const before the transient. ``ac lin 2 10 100``
   gave a single row ('indexing a scalar'), so the gain deck sweeps ``ac dec 10 10 100`` and reads with
   ``meas find at=``. With 40 clocks the ss_cold loss was still settling (1.3574 against 1.3641 % after
   64 clocks), so the loss transient runs 64. The amplifiers' gain is read at 10 Hz at their own pins,
   and the deck fails if that reading lies more than 0.1 dB below the DC gain of one pole fitted through
   the 10 Hz and 100 Hz readings (OTA2 at ss_cold is the worst good case, 0.79 dB apart and 0.009 dB
   short). A fixed 1 dB bound on the two readings had rejected the planted fault's 3.95 dB at ff_hot
   and reported no gain at all.

Planted fault for the model's figure
   Two slips were tried before the one that is planted: side p's boost reference on vbpc gave 82.3 dB at
   ss_cold, which the row does not catch, and both references on vbpc gave 79.6 dB there. The planted
   patch puts side p's boost reference gate on foldp, the boost input's own node, which leaves that
   amplifier nothing to amplify. OTA1's gain then reads 46.98, 47.11 and 50.02 dB at tt, ss_cold and
   ff_hot while the tone bench still prints every figure, and the transfer settling grows to 3.9 to
   4.8 us (signoff sim tone in scratch copies, 2026-12-26).

Tool facts
----------

* ngspice's tran step argument is also the largest internal step unless a maximum is given, so
  ``tran 10n 3.2m`` took 2 min for a record that ``tran 0.5u 3.2m`` gave in 30 s with the same result.
* A failed ``meas`` in ngspice keeps an old value or a zero. Decks print no figure that a failed meas
  could feed.
* signoff reads every project file that a deck includes into the deck and replaces ``$ROOT`` in all of
  them. It drops the include of the kit's standard cells and supplies the cells it needs itself.
* A d_cosim instance running Icarus cannot run again after ``reset`` in the same ngspice session:
  Icarus prints that the VVP simulation has already run, and the digital outputs stay at their start
  values. A deck with d_cosim holds one transient.
* ngspice lower-cases d_cosim's sim_args and does not expand environment variables in them. Under signoff
  the .vvp path is linked into the run folder as ``cosimN``, which avoids both. A hand run needs a
  ``$root`` link in its run folder.
* A missing .vvp in d_cosim is only a warning and leaves the output at 0, so the phases bench checks that
  clkf toggles.
* Icarus's d_cosim shim sets every input to 0 at start, and maps the input vector most-significant bit
  first. Compiling the whole kit library needs ``-s`` with the top's name. Icarus prints about 68
  ``sorry: ifnone`` lines for the kit's specify blocks, which the build filters.
* In a plain Icarus bench with rst_n low from t = 0, asynchronous-reset flip-flops stay unknown until the
  first clock edge, because no reset edge arrives at time 0. The divider's gate enable is therefore
  ``enable & rst_n``.
* An adc_bridge whose two thresholds are equal never outputs an unknown. A band between them would put x
  on clk, which Verilog counts as a rising edge.
* ``meas`` does not work on .noise plots. Index the spectrum vectors instead. The totals of a second
  .noise land in the plot noise4.
* rhigh makes thermal noise in .noise: a 0.5u x 88u leg read 285.3 kOhm and 68.8 nV/rtHz, which is
  4kTR at 27 C.
* After a .noise, the current plot is the totals plot. ngspice's per-device ``inoise_total_n`` names there
  are shifted by one source, so the ``onoise_total_n`` names are read instead.
* An ``.ic`` on the reference nodes is no hold for a start-up test: released at t = 0 it kicks the
  reference through coupling. MOS bench switches released over 1 us serve.
* Two ``signoff sim`` runs of the same bench at once are refused unless one is given ``--out``.
* Eight whole-filter transients sharing the 8 cores each run about 35 % slower than one alone: a range A
  step took 27 min alone and 36 to 38 min inside the CI sign-off run of commit f1251f5, so CI time is
  planned from the shared figure.
* ``signoff sim`` under ``taskset`` keeps its runs to the cores it was given, two at a time on two cores.
* ngspice takes a source's dc value for the operating point of a transient as well as for .op, so a
  reset that exists only in a pulse or pwl is lost when dc is also given. The shared fixture gives its
  phase and reset sources no dc value and sets one with alter after the transient.
* An inductor with no voltage across it takes the current tolerance as its voltage tolerance in a
  transient, and a 1 TH hold stopped the time step at the first clock edge. A 1e18 ohm resistor in series
  during the transient, altered to 1 ohm afterwards, avoids it.
* ``$&vector`` prints six significant digits, too few for an alter that trims a level to a microvolt.
  ``alter v1 dc = vector`` takes the vector at full precision, and vectors kept in the const plot
  survive the plots that each ``op`` makes.
* With five OTAs on one bias the noise bench's operating point starts from a singular matrix at the
  bias's degeneration node and converges by ngspice's dynamic gmin stepping before each .noise. OTA1's
  input noise then agrees with the former two-OTA deck within 0.05 % up to 100 kHz.
* ``set xtrtol=7`` in a deck's .control, before the tran, restores the truncation-error tolerance that
  the xspice bridges force to 1. On the whole filter it halved the time points of a 120 us record
  (1775 against 4081 accepted at reltol 1e-3, tt).
* A node that only an ideal source and a bridge input see has no truncation error of its own, so the
  solver may step across a source's whole edge in one step.
* 'Timestep too small' with 'cause unrecorded' names no node. Every such stop met here came while a slow
  ramp inside the phase generator crossed a sense stage, and none with ideal phase lines.
* ngspice reads ``ln`` in a subcircuit parameter expression as the logarithm, so a parameter of that name
  fails with 'Expression err: ln'.
* ``signoff sim`` with ``--samples`` runs the mismatch samples at once on ``-j`` cores (eight by default
  on this machine).
* When gmin and source stepping fail, ngspice-45 takes the end of a short transient as the operating
  point ('Transient op started', 'Transient op finished successfully') and carries on. In ``.control``,
  ``optran 0 1 1 0 10u 0`` skips plain Newton (first field) and turns that fallback off (zero step), and
  a failed .op then prints 'op simulation(s) aborted'.
* ``alter`` sets the gain of a voltage-controlled voltage source (``alter e1 gain = 0``).
* d_cosim cannot take back a time step that the analog solver rejects (its source says so). Nothing
  seen here traced back to that.
* The kit's KLayout decks check the 300-unit first-integrator array in about 9 s together, one thread each
  (ihp-sg13g2.drc flat, then sg13g2_maximal.drc), and signoff's LVS and capacitance extraction take about
  1 s each. A topmetal1 bridge between two units of one net across the 2.5 um gap between their MIMs
  passes MIM.e.
* A failed .op in ngspice still leaves a new plot, with no vectors in it. ``let n = length(plot.v(x))``
  fails there and leaves n at its former value, which a deck can test. ``strcmp`` compares two strings
  into a variable, where ``if $a eq $b`` does not.
* ``signoff sim`` runs no post-processing for a run whose ngspice log holds an error, even when the
  analyses after it finished, and reports that run's rows as not measured.
* Verilator 5.046 truncates ``$realtime`` to whole time units where it appears inside an arithmetic
  expression (``$realtime * 1.0e-9`` at 3906.249 ns gave 3.906e-6). Read alone into a variable it is
  exact, so the model and its testbench read it first.
* Verilator takes any comment that begins with the word "verilator" as a pragma and stops with
  BADVLTPRAGMA.
* Icarus's ``$fstrobe`` takes plain variables only. It says "sorry" for an expression and drops the row.
* Where the input ends before a later conversion, Verilator's ``$sscanf`` returns -1 and Icarus the count
  so far, so the testbench reads each plusarg with ``%f`` alone and rejects trailing text.
* Delays taken from plusargs give Verilator ZERODLY warnings, which ``--binary`` treats as errors. The
  model's builds use ``--sched-zero-delay``.
* Neither Icarus nor Verilator searches the including file's folder for an ``include`` by default, so the
  model's users pass the model folder with ``-I``. Defines made in one file carry into the files after
  it on the same command line in both, which is how a bench's parameter file overrides the defaults.
* /usr/bin/iverilog is Icarus 12, which rejects ``break``. Icarus 13 is /usr/local/bin/iverilog, first on
  the PATH.
* The kit's sg13g2_lgcp_1 Liberty has no arc from GATE to GCLK, and the clock tree builder treats the gate
  as a sink of its own, buffered apart from the flip-flops. The platform marks the cell don't-use, so the
  resizer leaves it, and flow/area.tcl fails if it is replaced.
* This version of the flow places fill after detailed routing, which never checks it. Decap cells carry
  Metal1 into the row, so FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 alone.
* OpenSTA's ``sta::worst_slack_cmd`` returns seconds.
* The flow runs as root here and $FLOW_HOME is writable, so a run keeps WORK_HOME under build/.
* In KLayout, ``interacting`` on a LayoutToNetlist region (deep) with a flat one-polygon Region returned
  nothing. A flat copy of the region's polygons works.
* matplotlib writes RGBA PNGs. Converted to a 256-colour palette with Pillow, without dithering, the
  datasheet plots are about three times smaller.
* ``signoff run ... --only faults`` first runs every spec row on a clean copy, two runs at a time, before
  it plants the faults, so it costs about as much as a whole run. The planted divider fault alone failed
  divider_bench with 1979 in 2 s there, and that run was stopped before the clean copy finished.
* With Icarus 12 the kit's sg13g2_lgcp_1 model prints 'Timing checks are not supported' and its output
  stays unknown for the whole run, so the divider benches fail there. They pass with Icarus 13.
* A command bench gets no kit standard cells in $SIGNOFF_NETLIST and no .spiceinit in its folder. Inside
  ``signoff sim`` its environment had PDK=ihp-sg13g2 and SPICE_USERINIT_DIR set to signoff's own folder.
  measure/deck.py sets both itself, copies the kit's .spiceinit into the run folder, and includes the
  kit's standard-cell netlist unless the cells' netlist already defines them.
* A command bench's ``cell`` may be a list of blocks, and a drawn block among them comes extracted.
* ``reset`` after ``alterparam`` rebuilds the circuit from the deck in memory, without reading include
  files again. It keeps the mismatch draws, the plots and the const vectors, and evaluates ``.if`` again.
  It drops every alter, sets the options back (reltol 1e-3, trapezoidal) and applies the netlist's
  ``.save`` lines again, which then limit the next analysis.
* An .op does not start from the previous analysis's solution. Dynamic gmin stepping sets the node
  voltages to zero and starts near 1e-3 S, so nodesets steer only its first step.
* ``signoff sim`` cannot run one mismatch sample alone, because sample N uses seed N and ``--seed`` only
  moves the base. A sample is run again by hand in a copy of its run folder, with the kit's .spiceinit
  and PDK=ihp-sg13g2. A ``--samples`` log names only the first run that failed, and each sample's figures
  are in its own run.log and post.log.

* signoff's extraction names every net of a drawn cell after the schematic's, through its own LVS match,
  whether the net is labelled or not. Devices come as X0, X1, and so on, one a finger, some with drain
  and source exchanged against the schematic.
* A text on a metal's pin datatype (8/25, 10/25) on a net that is no port of the schematic stays a net
  name and makes no port of the extraction.
* ``signoff extract`` takes ``-D NAME=VALUE`` and ``--out`` as ``signoff run`` does, and ``signoff run``
  takes ``-j`` for its cores.
* In kind models a cell's ``extracted`` netlist that does not match the schematic, or that holds under
  half of Magic's wiring capacitance, leaves every row whose bench holds the cell without a value ('is
  not an extraction of this cell').
* A well tie ring drawn as Activ, Cont and Metal1 in NWell without nBuLay passes the kit's decks and ties
  the well in the extraction. The ntap1 PCell draws nBuLay, which brings the NBL spacing rules with it.
* PSP103 in ngspice reports the same vds and ids for a device written with drain and source exchanged,
  for both polarities (scratch deck, 2026-12-26).
* The kit's decks check the amplifier's 188 fingers in about 13 s together, one thread each.

Kit rule script
---------------

tools/kit_rules.py measures LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on a
GDS. Its cases in tests/cases/kit_rules were also run through the kit's ihp-sg13g2.drc deck (flat, one
thread, 2026-12-25) to compare the two.

Two wide lines facing each other were missed
   The first version checked every line against the parts of its layer wider than the rule's width, as
   the kit's deck does, and found nothing between two 0.31 um Metal1 lines 0.215 um apart. Cause: each
   wide part's edge lies on its own line's edge, and KLayout's shielding counts that coincident edge as a
   shape between the two lines. Fix: the wide parts are also checked for space among themselves. The
   kit's deck misses this case too (M1.e, the case m1_both_wide_space_0p215).

LU.b judged by whole areas in the kit's deck
   The kit's deck flags an n+ area only when no part of it lies within the grown ties, so it passed an
   n+ strip whose far end lies 20.005 um from its tie and an n+ square whose far corner lies 20.004 um
   away diagonally. The script grows each tie by a 20 um circle and flags every part outside, so it
   fails both. A 0.5 um square first placed with its near corner 19.997 um from the tie was flagged too,
   because its far corner lay beyond 20 um; the legal case now places the far corner there.

Cases off the manufacturing grid
   The first cases used 1 nm steps (0.219 um spaces), which the kit's deck also reported as off-grid
   Metal1. Fix: every case coordinate lies on the 5 nm grid, so each violating case breaks one kit rule
   only.

Reach of a tie
   The 20 um circle is a 512-gon that circumscribes it, with its corners rounded outwards to the 1 nm
   database grid, so the reach is at most 2 nm long and never short. A place printed for LU.b can lie
   1 nm beyond the exact 20 um.
