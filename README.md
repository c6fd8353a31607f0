# AALF

AALF is a fully differential, second-order switched-capacitor Butterworth low-pass filter for the ECG
channel of a wearable patch chip on IHP SG13G2. It sits between the instrumentation amplifier and the
ADC. Its corner is 250 Hz in diagnostic range A and 62.5 Hz in monitor range B, set by a 128 kHz clock
(divided by one or by four) and by capacitor ratios alone. The supply is 1.08 to 1.32 V on sg13_lv
devices, from -20 to 85 C.

Users of the IP start from its datasheet, [doc/datasheet.md](doc/datasheet.md).

```
            +-----------+   +------------------+   +------------------+
 vinp/vinn  | prefilter |vf | integrator 1     |v1 | integrator 2     |  voutp/voutn
 ---------->| rhigh +   |-->| int1 array + OTA1|-->| int2 array + OTA2|----+------->
            | cap_cmim  |   | + SC CMFB        |   | + SC CMFB        |    |
            +-----------+   +------------------+   +------------------+    |
                                   ^   ^-------- v2 feedback (Cfb) ---------+
 clk 128k   +-----------+ clkf +---------+ p1 p1e p2 p2e (and complements)
 ---------->| divider   |----->| phases  |------> every switch
 range_sel->| (SV, ICG) |      +---------+
 rst_n --+->+-----------+                      bias: constant-gm with start-up,
         +--> kit inverters --> rst, rstb      vcmo = VDD/2, vcmi = VDD/4
```

## Results

Every figure below comes from the CI sign-off run (`signoff run signoff/aalf.toml` in .ci/run) of commit
f0dc0ae on a clean clone with a copy of the shared documents beside it, 2026-12-26. The first-integrator
array and both amplifiers are simulated from their extracted layouts (capacitance only) in every bench
that holds them, the amplifiers with the fingers of each device merged, and the other blocks from their
schematics. The alias row comes from the SystemVerilog model, with its parameters from block simulations
at the same corner, and the model row compares the model with the extracted transistors. The corners are
the specification's: tt at 1.2 V and 25 C, ss_cold (ss, 1.08 V, -20 C, worst-case resistors and
capacitors) and ff_hot (ff, 1.32 V, 85 C, best case). Ripple gives the worse of its two mismatch samples,
offset the sigma of 30 mismatch samples (100-sample sweeps with the amplifiers from their schematic are in
mc/results_a.md).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| range A corner (step fit) | 242.5 to 257.5 Hz | 249.62 | 249.22 | 249.77 | met |
| range B corner (step fit) | 60.625 to 64.375 Hz | 62.486 | 62.495 | 62.470 | met |
| range A DC gain | -0.2 to 0.2 dB | -0.089 | -0.127 | -0.059 | met |
| range B DC gain | -0.2 to 0.2 dB | -0.036 | -0.045 | -0.030 | met |
| alias, 127.95 kHz tone against 50 Hz (model) | at least 20 dB | 28.7 | 32.3 | 24.2 | met |
| supply ripple rejection, 20 mV at 1 kHz | at least 46 dB (stretch 60) | 74.5 | 77.7 | 69.1 | met, stretch too |
| input noise, 0.5 to 250 Hz (estimate) | at most 60 uVrms | 51.6 | - | - | met, estimate |
| supply current, range A | at most 36 uA | 25.3 | - | - | met |
| output offset, both integrators, sigma | at most 3 mV | 1.55 | - | - | met |
| model corner against extracted transistors | within 1.5 % | 0.20 | 0.18 | 0.23 | met |
| OTA1 / OTA2 differential phase margin | at least 60 deg | 81.4 / 84.8 | 83.3 / 85.8 | 78.7 / 83.5 | met |
| CMFB1 / CMFB2 phase margin | at least 45 deg | 87.9 / 90.3 | 88.5 / 90.4 | 87.4 / 90.3 | met |
| bias start-up from a 100 us ramp | at most 200 us | 84.4 | 86.8 | 83.0 | met |

In the model row the model read 250.12, 249.67 and 250.34 Hz against the transistors' 249.62, 249.22 and
249.77 Hz, and a DC gain of -0.081, -0.120 and -0.050 dB against -0.089, -0.127 and -0.059 dB.

The divider's rows have no corners. Its self-checking bench and reset test ran in Icarus, and its layout
through the stock OpenROAD flow, in the same run.

| row | limit | figure | status |
|---|---|---|---|
| divider bench: missing, extra, shortened or misplaced clkf pulses | 0 | 0 of 33650 | met |
| divider reset test: unknown clkf samples from time zero | 0 | 0 of 33518 | met |
| routing violations of the divider | 0 | 0 | met |
| divider's worst slack at the slow / fast corner, 5 % derate | at least 0 ns | 0.264 / 0.111 | met |

Rows of the project's own, from the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| integrator 1 / 2 summing node against vcmi at the end, range A | within 50 mV | -1.8 / -2.0 | -2.0 / -2.2 | 0.4 / -0.6 |
| the same, range B | within 50 mV | 0.4 / -4.6 | -3.1 / -2.8 | 17.0 / -8.8 |
| the same 0.1 ms after release, range A | within 50 mV | -5.3 / -4.2 | -1.2 / -1.3 | -10.9 / -8.0 |
| the same 0.1 ms after release, range B | within 50 mV | -7.8 / -7.3 | -2.0 / -1.8 | -22.6 / -21.5 |
| shortest p1 pulse of the record, range A / B | at least 3.75 us | 3.836 / 3.859 | 3.833 / 3.819 | 3.865 / 3.863 |
| output change over the last 0.5 us before each p1 falls, range A / B | at most 60 uV | 0.011 / 0.28 | 0.12 / 1.19 | 0.006 / 0.031 |
| vcmo / vcmi against VDD/2 and VDD/4 through reset | within 5 mV | 0.013 / 0.031 | 0.003 / 0.007 | 0.196 / 0.211 |
| output common mode at the end of reset | within 20 mV | 3.11 | -1.32 | 10.00 |
| phase non-overlap | 20 to 150 ns | 45.5 | 62.2 | 37.1 |
| early-phase lead | at least 10 ns | 21.2 | 29.4 | 17.2 |
| slowest phase edge, 10 to 90 % | at most 20 ns | 1.67 | 2.73 | 1.31 |
| OTA1 / OTA2 transfer settling to 0.01 % | at most 3.5 us | 0.26 / 0.35 | 0.38 / 0.51 | 0.17 / 0.23 |
| OTA1 / OTA2 gain-boost loop phase margin | at least 45 deg | 72.2 / 72.1 | 72.5 / 72.5 | 71.1 / 71.0 |
| OTA1 gain with its loads, as the tone bench gives it to the model | at least 66 dB | 83.6 | 85.7 | 80.6 |
| smallest saturation margin at the corner's supply | at least 50 mV | 76.1 | 58.2 | 101.0 |
| the same at 1.08 V / 1.32 V | at least 50 mV | 69.2 / 82.5 | 58.2 / 91.1 | 83.7 / 101.0 |
| OTA1 / OTA2 output range per side at 1.08 V | at least 165 mV | 271.7 / 271.6 | 328.5 / 328.0 | 179.2 / 178.6 |
| integrator 2's share of the output offset, sigma | at most 0.3 mV | 0.0014 | - | - |
| offset without mismatch (floor and layout) | within 0.3 mV | 0.001 | - | - |
| first-integrator array's charge gain, extracted | 0.99 to 1.01 | 0.9973 | 0.9976 | 0.9971 |
| drawn amplifier's DC gain with its integrator-1 loads, extracted | at least 66 dB | 83.6 | 85.7 | 80.6 |

The tone bench also printed the prefilter's pole from its .ac, loaded by the sampling capacitor: 4599,
3024 and 7815 Hz at tt, ss_cold and ff_hot. The step fit's first-order pole, 3070 Hz at ss_cold, also
holds the load of the sampling capacitor (design notes, What the step fit's prefilter pole holds).

The same runs applied the planted faults to copies: the phase generator with its p1 and p1e drivers
swapped failed the early-lead row, each boost amplifier's reference on its folding node, in the schematic
and the layout alike, failed the rows on OTA1's gain in signoff/aalf.toml and signoff/aalf_ota.toml
(38.9 to 40.2 dB), the divider taking a range change at any count failed the divider bench (1979
failures), and the drawn array with Cinp's top plate left open failed the array's charge-gain row (0.43
to 0.44), as each must. The verdicts of signoff/aalf.toml (all 50 rows met), signoff/aalf_int1_array.toml
and signoff/aalf_ota.toml were SIGNOFF PASS. Those of signoff/aalf_int2_array.toml and
signoff/aalf_prefilter.toml were SIGNOFF OPEN, because their blocks are not drawn yet and their rows,
met on the schematic, stand in signoff/pending. signoff/pending also holds a listed miss of make mc and
the run time T, which the plan sets and no row holds. signoff noted that at ss_cold the first operating
point of the stability, saturation, swing and amplifier gain benches converged only by ngspice's transient
fallback. That point only starts the clocked transient in reset that sets each bench's levels (design
notes, Transient operating point of the gain bench at ss_cold), and every figure of those benches agrees
with the schematic's of the CI run of commit f43bc5b within 0.9 mV of output range and 1 deg of margin.

## Design

The core is a two-integrator loop in which integrator 1 delays and integrator 2 does not, so the loop
holds exactly one clock of delay. The charge equations of the loop are exact at fc/fs = 1/512 in both
ranges, because range B keeps one clock pulse in four. With Cin = Cfb = C2 = CQ = 1 unit and CA = 115,
CB = 58 units of 200 fF, the exact corner is 250.5 Hz and the DC gain is Cin/Cfb, exactly 0 dB.

What sets the design apart is how it moves charge. Every cap_cmim has both plates switched, so no plate
parasitic enters a ratio. The plates on the OTA side are switched by NMOS devices on early phases that
open 17 to 29 ns before the signal-side transmission gates, so the charge they inject does not depend on
the signal. The input capacitors short their signal plates together in the transfer phase, so the input
common mode is never integrated, while Cfb, C2 and CQ return their signal plates to vcmo. That common-mode
charge holds each summing node at vcmi within 115 and 29 clocks, with no common-mode loop of its own.

The phase generator is open loop. Two chains of weak inverters, each stage loading a 10 um cap_cmim,
delay clkf to d1 (the early-phase lead, 21 ns at tt) and d1 to d2 (the non-overlap, 46 ns at tt), and four
static gates form p1e = clkf and d2, p1 = d1 and d2, p2e = not clkf and not d2, p2 = not d1 and not d2.
Every phase-1 line needs d2 high and every phase-2 line needs d2 low, so no clkf pulse, however short or
late, can make the two sets overlap. Every stage sees an edge of 6 to 12 ns, never a slow ramp, which is what
lets the whole filter run at gear, reltol 1e-3.

An analog reset from rst_n through kit inverters ties the summing nodes to vcmi, each OTA's outputs to a
divider of its CMFB's own at VDD/2 (drawing current in reset only) and the CMFB nodes to their
references, which gives the capacitor-only loop a defined operating point without loading the vcmo and
vcmi ladder. No switch is placed across CA or CB, because its leakage would be integrated.

| block | file | function |
|---|---|---|
| aalf_prefilter | cells/aalf_prefilter.spice | rhigh legs and a differential cap_cmim, pole at 4.6 kHz at tt |
| aalf_ota | cells/aalf_ota.spice | folded cascode with PMOS input and gain-boosted NMOS cascodes, drawn, used twice |
| aalf_ota_wrapper | cells/aalf_ota_wrapper.spice | the amplifier with each boost output joined to its cascode gate through a probe source, as the core instantiates it |
| aalf_cmfb | cells/aalf_cmfb.spice | switched-capacitor common-mode feedback and output reset divider, used twice |
| aalf_int1_array | cells/aalf_int1_array.spice | Cin, Cfb, CA, their switches and the summing-node reset |
| aalf_int2_array | cells/aalf_int2_array.spice | C2, CQ, CB, their switches and the summing-node reset |
| aalf_phases | cells/aalf_phases.spice | open-loop non-overlapping two-phase generator with early phases |
| aalf_bias | cells/aalf_bias.spice | constant-gm bias with start-up, vcmo and vcmi ladder |
| aalf_core | cells/aalf_core.spice | the whole filter, included by the benches |
| aalf_divider | rtl/aalf_divider.sv | glitch-free range divider on sg13g2_stdcell, run in ngspice through d_cosim |
| aalf_model | model/aalf_model.sv | real-valued SystemVerilog model of the whole filter, for chip simulations |

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | common mode VDD/2, 0.6 V peak-to-peak differential full scale |
| voutp, voutn | output | common mode VDD/2, settled at the end of p1, load 1 pF per side |
| clk | input | 128 kHz, standard-cell levels |
| range_sel | input | 0 for range A, 1 for range B |
| rst_n | input | active low, resets the divider and the integrators |

## Use

A fresh machine needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with XSPICE, Icarus Verilog 13,
Verilator 5, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts at FLOW_HOME, and `signoff`, which the
machine image provides. Each of these commands installs the Python packages it needs
and builds the divider and the drawn blocks first. `make help` lists the targets and variables.

```
make sim RANGE=A                      # whole-filter step at typical, prints corner_hz and dc_gain_db
make sim RANGE=B CORNER=ss TEMP=-20   # any range, corner (tt, ss, ff), TEMP from -20 to 85 and VDD
make test                             # the measurement and model tests
make model                            # the SystemVerilog model's own step in both ranges, corner and gain
make model-parameters                 # the model's defaults again, from block simulations at tt
make signoff                          # signoff run, the project's sign-off
make help                             # targets and variables
make crossings                        # each block's shortest bench at the crossings, crossings/results.md
make mc RANGE=A                       # fixed-seed mismatch sweeps, mc/results_a.md (hours on 8 cores)
make mc RANGE=A BENCHES=offset        # reruns only the offset sweeps and keeps the others' logs
make mc RANGE=A BENCHES=ripple:tt     # one corner of one sweep
make layout                           # draws the array and the amplifier, DRC, own rule script, LVS, extraction
make divider                          # the divider's self-checking bench and Icarus reset test
make flow                             # the divider through the stock OpenROAD flow: violations, slack, area
make area                             # area estimates of the analog blocks from their devices
make plots RUN=build/signoff/aalf RUN_NAME="..."   # the datasheet's plots again, from a sign-off run's folder
```

CORNER names a whole corner of the specification, not only the transistors:

| CORNER | runs | transistors | supply | temperature | rhigh and cap_cmim |
|---|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 25 C | typical |
| ss | ss_cold | slow | 1.08 V | -20 C | worst case (wcs) |
| ff | ff_hot | fast | 1.32 V | 85 C | best case (bcs) |

TEMP and VDD replace the corner's own temperature and supply, so slow transistors at another supply or
temperature are `make sim CORNER=ss VDD=1.2` or `make sim CORNER=ss TEMP=85`, with wcs passives still.
Each variable is checked before anything is built, and a value that is not a number or lies outside the
specification's range stops make with a one-line error. `make sim RANGE=A` takes about 8 min (T, 487 s
alone at tt with the drawn amplifiers on 2026-12-26, see Run time), as make help says.

`signoff` is the tool that the project needs for sign-off. It runs every bench at the typical, slow and
fast corners, with fixed-seed mismatch where a row asks for it, and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which CI prints. The configuration
of the whole filter is signoff/aalf.toml. It includes signoff/aalf.limits.toml, an equal copy of the
locked limits, which `signoff run` compares with the lock itself. Each drawn block, and each block to be
drawn next, has a configuration of its own with one row on that block alone: signoff/aalf_int1_array.toml,
signoff/aalf_ota.toml, signoff/aalf_int2_array.toml and signoff/aalf_prefilter.toml, each with its locked
corners. CI runs `signoff run` on all five.

## Layout

The first-integrator array (aalf_int1_array) is drawn by layout/aalf_int1_array.py, a KLayout script
that places the kit's cmim, nmos, pmos, tap and via PCells and types the wiring. It writes
build/gds/aalf_int1_array.gds, which is not committed. doc/aalf_int1_array.png shows it
(`make layout-image`).

The 234 active units form 13 rows of 18, inside a ring of 66 dummy units whose plates are tied to vss.
Side n is drawn as the mirror image of side p about the array's vertical centre line. Every row but the
centre row holds nine CA units of one side in its left half and nine of the other side in its right
half, and the halves alternate from row to row, so both sides have the same row centroid. The centre row
holds Cfbp, Cinp, Cinn and Cfbn in its middle, with 7 units of CA p to their left and 7 of CA n to their
right. This puts the two CA centroids 0.67 of a pitch (9.4 um) apart along the rows. Top plates of each
half row are joined on TopMetal1 and reach the summing-node straps on TopMetal2 over the outer columns,
and bottom plates are joined on Metal5 and reach the v1 straps on Metal4, which meet above the array.

The switches of side p sit left of the centre line in two rows below the array, NMOS above and PMOS in an
n-well below them, with their mirror images to the right. The two shorting switches between ainp and ainn
straddle the line. Each net of side p has its own Metal3 track in the left half, level with its twin's
track in the right half. Phase lines and fixed levels span both halves, and the fixed levels separate the
summing-side and input plates from the switched nets. The two summing-node tracks and the two v1 lines
swap places at the centre line, where one net of each pair bridges the other on the next metal layer.
These two bridges are the only wiring that is not mirrored.

`make layout` runs the script, the kit's KLayout DRC decks on one thread, the project's own script for
rule LU.b and the wide-line spacings (tools/kit_rules.py, `make kit-rules`), and LVS and capacitance
extraction through `signoff run signoff/aalf_int1_array.toml --only lvs,pex`, then prints the area and
the wiring capacitance. signoff/aalf_int1_array.toml holds the array's own row, the charge that Cin and
Cfb move per clock against CA for the same voltage, over the 2/115 of the unit counts, with the summing
nodes held by the bench (benches/int1_array_charge.sp). The bench holds v2 at half the input's level, so
a feedback unit switched from the input moves a charge of its own (1.166 in a scratch copy of the
schematic with both Cfbp switches fed from vfp, design notes). LVS merges parallel capacitors and compares their total within
1 %, so the ratio itself is judged only by this row. Its planted fault
(tests/faults/int1_cin_top_plate_open.patch) leaves Cinp's top plate unconnected, and the row then read
0.43 to 0.44 in the CI run of commit f0dc0ae. With the bench as it was before, with v2 at the input's
level, edited copies of the extracted netlist at tt read 0.75 with Cfbp's top plate open and 0.007 with
both feedback top plates on the wrong side, and a CA one unit short on one side moved the figure by only
0.43 % (1.0026), so that slip is caught by neither check.

| figure | value |
|---|---|
| area | 70065 um2 (278.7 by 251.4 um) |
| wiring capacitance | 1658 fF |
| DRC, LVS | 0 violations, match |
| charge gain at tt, ss_cold, ff_hot (extracted, limit 0.99 to 1.01) | 0.99731, 0.99756, 0.99707 |
| charge gain on the schematic at the same corners | 0.99992, 0.99987, 0.99994 |
| largest difference of mirrored couplings, phase lines / any net | 0 at the netlist's printed digits / 0.03 fF |
| offset without mismatch at tt, ss_cold, ff_hot (limit -0.3 to 0.3 mV) | -0.0014, -0.0013, -0.0019 mV |

The extracted charge gains come from the CI run of commit f0dc0ae (SIGNOFF PASS), the schematic's from
`signoff sim signoff/aalf_int1_array.toml int1_array --schematic` on the same files (2026-12-26), the
area, wiring capacitance and checks from `make layout` on them, and the couplings from the array's
extracted netlist (2026-12-25). The offset comes from `signoff sim signoff/aalf.toml offset_floor` at
each corner on 2026-12-25 with the bench at xtrtol 7 and chgtol 1e-13 (commit 6c6f896), with the
extracted array in the whole filter and the amplifiers from their schematic. With both amplifiers
drawn it read 0.001 mV at tt in the CI run of commit f0dc0ae. The extracted array's
charge gain reads 0.27 % low at tt, partly because its netlist adds about 1.7 fF between the plates of each CA
unit and about 1.1 fF between those of each input or feedback unit. Whole-filter benches simulate the
extracted array.

The amplifier (aalf_ota) is drawn once by layout/aalf_ota.py from the kit's multi-finger PCells and used
twice. doc/aalf_ota.png shows it. Side n is drawn as the mirror image of side p about the cell's vertical
centre line. From the top, a well tied to vdd holds the top sources, the tail and the PMOS cascodes, a
well tied to tail holds the input pair, and the substrate below holds the NMOS cascodes, with a boost
amplifier in a well of its own on each side, and the folding sinks. The top sources lie in two rows of
eight two-finger units, ABBA ABBA over BAAB BAAB, and the input pair in two rows ABBA over BAAB, so both
halves of each share one centroid. The folding sinks lie in ten rows of two units (AB or BA, five of
each) between dummy fingers. Each row of the top sources, tail, input pair and sinks has a dummy finger
at each end, tied off to its own source net. Every well has a ring of ties, and a ring of substrate ties
surrounds the whole cell, with one more tie between the NMOS cascodes on the centre line. Metal2 buses
join each row's columns, Metal3 lanes join the blocks, and Metal4 carries the boost inputs and vbnc
across. No clock line crosses the cell.

The stability bench breaks each boost loop at a zero-volt source, which an extraction turns into a wire,
so the drawn cell brings each boost output and its cascode gate out as pins (boostp, casgatep, boostn,
casgaten). aalf_ota_wrapper joins them through the probe sources vboostp and vboostn and has the
amplifier's usual ports, and the core and every bench instantiate the wrapper, with the drawn cell as
its instance xamp. Every net that a bench reads is labelled, and the extraction carries the schematic's
net names.

The extraction gives every finger as a device of its own, 188 of them with the dummies. make extracts the
drawn amplifier with `signoff extract` and tools/merge_fingers.py folds the fingers of each schematic
instance back into one device with the instance's name, terminals, total width and finger count, and its
diffusion areas and perimeters summed by side (build/merged/aalf_ota.spice, not committed). signoff
simulates that netlist through the cell's `extracted` key and checks itself that it matches the schematic
and holds at least half of Magic's wiring capacitance. The saturation bench therefore reads each device by
its schematic name inside the extraction. signoff/aalf_ota.toml holds the drawn amplifier's own row, its
differential DC gain with the integrator-1 loads of the stability bench (benches/ota_gain.sp), at least
66 dB at every corner. Its planted fault (tests/faults/ota_boost_reference_on_input.patch, also planted in
signoff/aalf.toml) puts each boost amplifier's reference on its folding node in the schematic and in the
layout alike, and the gain then read 39.9, 40.2 and 38.9 dB at tt, ss_cold and ff_hot.

| figure | value |
|---|---|
| area | 4827 um2 (51.8 by 93.2 um), against a budget of 5,000 um2 |
| wiring capacitance | 321 fF |
| DRC, own rule script, LVS | 0 violations, 0 violations, match |
| MOS devices simulated | 21 (188 fingers, 32 of them dummies) |
| DC gain with the integrator-1 loads at tt, ss_cold, ff_hot (extracted, limit 66 dB) | 83.61, 85.65, 80.59 dB |
| the same on the schematic | 83.61, 85.66, 80.59 dB |
| folding nodes foldp / foldn, total wiring capacitance | 26.74 / 27.02 fF |
| largest difference of mirrored couplings | 0.79 fF (foldp and foldn to vss) |

The area, wiring capacitance and checks come from `make layout` on the files of commit f0dc0ae
(2026-12-26), the extracted gains from its CI run (`signoff run signoff/aalf_ota.toml`, SIGNOFF PASS,
with its planted fault caught), the schematic's gains from the CI run of commit f43bc5b, and the
couplings from the extracted netlist. The second-integrator array and the
prefilter are not drawn yet. Their configurations, signoff/aalf_int2_array.toml and
signoff/aalf_prefilter.toml, hold `layout = ""`, and their rows (the charge that C2 and CQ move against CB
within 1 % of the unit counts, and the prefilter's attenuation at 127.95 kHz of at least 20 dB) run on the
schematic and stand in signoff/pending until the blocks are drawn.

The divider goes through the kit's stock OpenROAD flow by flow/run.sh (`make flow`), with the slow and
fast Liberty both repaired, and flow/slack.tcl reads each corner's slack alone with a 5 % derate on the
flow's extracted parasitics. The stock power grid needs a core of 53.6 um each way, so the routed
divider is an 87.36 by 92.4 um die with 35 cells of 667.7 um2 in it. doc/aalf_divider_layout.png shows it
(`make flow-image`).

## Model

model/aalf_model.sv is the filter's real-valued model for chip simulations. It runs in Icarus 13
(`iverilog -g2012`) and Verilator 5 (`verilator --binary`), with the model folder on the include path
(`-I model`), and is instantiated as

```
real vp, vn, op, on;
aalf_model #(.RANGE(1'b1)) u_lpf (.clk(clk), .vinp(vp), .vinn(vn), .voutp(op), .voutn(on));
```

RANGE 1'b0 is range A and 1'b1 range B. clk is the 128 kHz bench clock. The model has no reset, so in
range B it keeps the first clk pulse after time zero and every fourth one after it.

The prefilter is a continuous first-order section, updated exactly at every input change and clock edge
as an exponential over the time since the last event. At each p1 the sampling capacitor, emptied in the
transfer phase, joins the prefilter and takes a share of its charge, which is what costs the DC loss.
Each integrator is its charge equation at the filter clock, with its amplifier's summing node at -v/A
and the incomplete settling of the transfer phase. The output is the value that the circuit holds at the
end of p1. It changes once, at the start of p2, and leaves out the kicks that the real output shows at
each phase edge.

| parameter | meaning | default |
|---|---|---|
| PREFILTER_HZ | prefilter pole, loaded by the sampling capacitor | 4599.11 Hz |
| PREFILTER_LOSS | prefilter DC loss at the 128 kHz clock in range A | 0.009188 |
| OTA1_GAIN_DB, OTA2_GAIN_DB | each amplifier's differential DC gain with its loads | 83.6053, 83.5425 dB |
| OTA1_SETTLE_US, OTA2_SETTLE_US | each amplifier's transfer settling to 0.01 % | 0.260959, 0.349053 us |
| OUTPUT_CM_V | output common mode (vcmo) | 0.599977 V |

A chip simulation passes RANGE alone and gets the defaults of model/aalf_model_parameters.svh, the typical
values, which `make model-parameters` generates from the tone bench's block simulations at tt and which
names its run. The tone and model benches run the same block simulations at their own corner and compile
a parameter file of the same form ahead of the model, which overrides every default. The block decks are
benches/prefilter.sp (the prefilter's .ac with one unit of Cin a side, and its DC loss into the extracted
first-integrator array switched at 128 kHz), benches/ota_gain.sp (each amplifier's gain at its own pins
with the stability bench's loads) and benches/settle.sp.

`make model` runs the model's own 0.2 V step in both ranges with the defaults and reads it with the step
fit. On commit 126978e it printed 250.1200 Hz and -0.08132 dB in range A, and 62.6136 Hz and -0.02850 dB in
range B. The tests run the same step in Icarus and Verilator and compare the records, and put the model's
integrator into a one-pole loop at Cs/Ch = 0.02 and 1 MHz, where the step fit reads 3152 Hz and not the
3183 Hz of R = 1/(f C) (the essay "A resistor made of a clock", on the one-pole case).

## Benches

Every transient bench starts from reset with clk low, through 1 kOhm source resistances and 5 ns edges,
and loads the outputs with 1 pF. The step benches apply a 0.2 V differential step at reset release and
record 400 filter clocks. The step measurement (measure/stepfit.py) is an output-error least-squares fit of
the whole chain, a second-order section behind the prefilter pole, and reads the -3 dB point and DC gain of
the fitted response on the unit circle.

| bench | figures |
|---|---|
| step_a, step_b | corner_hz, dc_gain_db, summing-node common modes at the end and 0.1 ms after release, the shortest p1 pulse of the record, and the largest change of the output over the 0.5 us that end 50 ns before each p1 falls |
| ripple | rejection_db: 20 mV 1 kHz on VDD over 3 ms after 0.5 ms of settling, one run a mismatch sample, the filter's own settling tail fitted out with the ripple |
| offset | output_mv: both integrators' error charge per clock, each referred to the output and summed per sample; integrator 2's share alone as int2_output_mv |
| noise | input_uvrms: labelled estimate from OTA .noise, prefilter .noise and kT/C |
| current | idd_ua: mean VDD current in range A |
| stability | differential, common-mode and gain-boost loop phase margins of both OTAs, at the DC levels of the clocked CMFB |
| saturation | smallest vds - vdsat of every device meant to be saturated in both OTAs and the bias |
| swing | each OTA's output range per side over which it keeps 60 dB of gain |
| offset_floor | the offset bench without mismatch: its numerical floor and the drawn array's systematic offset |
| startup | settle_us of the bias from a 100 us ramp, restart from a held zero state with and without its start-up device, vcmo, vcmi and the outputs through reset |
| settle | each OTA's transfer settling to 0.01 % |
| phases | non-overlap, early lead, edges and p1 width through the divider and kit buffer |
| tone | alias_rejection_db: the model in range A with a 127.95 kHz tone and an equal 50 Hz tone, one run each, with its parameters from block simulations at the corner, which it prints too (prefilter_hz from the .ac, ota1_gain_db and the others) |
| model | corner_error_pct: the model's range A step against the bench's own range A transistor step with the drawn blocks extracted, at the same corner |
| divider | failures: the divider's clkf pulses against the bench's own reference in Icarus, and reset_unknowns from its reset test |
| flow | route_violations, slack_slow_ns and slack_fast_ns of the divider through the stock OpenROAD flow, with its area |
| int1_array, int2_array | charge_gain of each integrator array alone, in its own configuration: the charge that its sampling capacitors move per clock against its integrating capacitor, for the same voltage, with the summing nodes held by the bench |
| ota_gain | ota1_gain_db of the drawn amplifier alone, in its own configuration, at its pins at 10 Hz with the stability bench's loads |
| prefilter | prefilter_attenuation_db of the prefilter alone, in its own configuration: its .ac at 127.95 kHz against 1 Hz with one unit of Cin a side |

## Run time

T, one 400-clock range A transient of the whole filter on one thread, took 487 s (8.1 min) alone on the 8
cores with both amplifiers and the first-integrator array extracted: the model bench's own range A step at
tt, `signoff sim signoff/aalf.toml model --corner tt` (2026-12-26, from the deck's start to the end of its
record; 249.62 Hz and -0.0890 dB), on the amplifier of commit f0dc0ae but for one text label that moved
later. A clean clone of commit 5bbcf9b, with the amplifiers from their schematic, ran the same bench right
after it, alone, and its step took 463 s with 249.61 Hz and -0.0890 dB. The drawn amplifiers therefore
cost about 5 % of T, and the machine ran slower that day than for the 316 s that the same deck took on
commit fc3ac52 (2026-12-26) and the 448 s on commit 04304e4 (2026-12-25). Without the merging of fingers
(design notes, Fingers merged into one device per instance) a 64-clock record of the same step took 2.6
times the analysis time of the merged one. The step runs at gear, reltol 1e-3, xtrtol 7 and chgtol 1e-13.
In an earlier run of the same deck it took 280,649 Newton iterations, against 469,981 for the same record
at the default chgtol (design notes). xtrtol 12 on top saved a quarter of the time at tt but stopped with
a too-small step at ss_cold, and trapezoidal integration moved the gain by 0.013 dB at tt and stopped at
ff_hot. On a 64-clock record a profiling copy with ideal delays in place of the phase generator's two
delay chains took 0.61 of the time, so T could fall well below 5 min only with a phase generator whose
delays cost next to nothing, and every cheaper delay tried so far stopped the transient (design notes,
Time points of the whole-filter transient).

The CI run of commit f0dc0ae on a clean clone, with nothing else running, took 3488 s (58.1 min) on 8
cores from start to end (2026-12-26). `signoff run signoff/aalf.toml` took 3284 s of it, its rows 2857 s
and its planted faults 426 s, the configurations of the drawn array and amplifier 30 and 49 s, and those
of the second array and the prefilter 8 and 25 s. Inside that run each range A step took 705 to 777 s,
each range B step 1518 to 1598 s, each ripple sample 1196 to 1349 s, each start-up run 449 to 475 s, each
model bench 675 to 790 s, each tone bench 118 to 303 s, the 30 offset samples 2143 s together, the swing
bench 68 to 157 s, the settling bench 38 to 146 s, the phases bench 39 s, the stability bench 20 s, each
saturation run 17 to 21 s, the current, noise and offset_floor benches 74, 10 and 74 s, the flow 72 s
and the divider bench 3 s, each from its deck's start to its log's end. The CI run of commit f43bc5b,
with the amplifiers from their schematic, had taken 1742 s on a faster day, with each range A step at 298
to 330 s in the run of commit 126978e. Each of the long benches took 1.9 to 2.4 times as long as in
that run, where T alone took 1.47 times as long on the schematic and 1.05 times more with the drawn
amplifiers, so eight runs sharing the cores slowed each other more that day. The CI time is within the plan's 60 minutes with
little to spare, and T is over its 5, so T stands on signoff/pending as run_time. `make sim RANGE=A` runs
the same deck as T.

## Documents

doc/datasheet.md is the IP's datasheet: its ports, operating conditions, every figure at each corner with
its source and run, output timing, curves, area and the model's use.
doc/design_review.rst holds the reviews of the plan, of the first landing, of the phase generator and
reset proposals and of the drawn array, and doc/design_notes.rst every design failure met, with its cause and fix, and the tool
facts learned. crossings/results.md and mc/results_a.md, mc/results_b.md are the generated results of
`make crossings` and `make mc`, failures included, each naming the commit its runs were made on.
