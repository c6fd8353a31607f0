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
f43bc5b on a clean clone with a copy of the shared documents beside it, 2026-12-26, whose analog figures
equal those of the CI runs of commits 126978e and 32fa3b9. The first-integrator
array is simulated from its extracted layout (capacitance only) in every bench that holds it, the other
blocks from their schematics. The alias row comes from the SystemVerilog model, with its parameters from
block simulations at the same corner, and the model row compares the model with the extracted
transistors. The corners are the specification's: tt at 1.2 V and 25 C, ss_cold (ss, 1.08 V, -20 C,
worst-case resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, best case). Ripple gives the worse of
its two mismatch samples, offset the sigma of 30 mismatch samples (100-sample sweeps are in
mc/results_a.md).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| range A corner (step fit) | 242.5 to 257.5 Hz | 249.61 | 249.22 | 249.77 | met |
| range B corner (step fit) | 60.625 to 64.375 Hz | 62.486 | 62.494 | 62.469 | met |
| range A DC gain | -0.2 to 0.2 dB | -0.089 | -0.128 | -0.059 | met |
| range B DC gain | -0.2 to 0.2 dB | -0.036 | -0.045 | -0.030 | met |
| alias, 127.95 kHz tone against 50 Hz (model) | at least 20 dB | 28.7 | 32.3 | 24.2 | met |
| supply ripple rejection, 20 mV at 1 kHz | at least 46 dB (stretch 60) | 74.2 | 77.5 | 69.3 | met, stretch too |
| input noise, 0.5 to 250 Hz (estimate) | at most 60 uVrms | 51.4 | - | - | met, estimate |
| supply current, range A | at most 36 uA | 25.3 | - | - | met |
| output offset, both integrators, sigma | at most 3 mV | 1.55 | - | - | met |
| model corner against extracted transistors | within 1.5 % | 0.20 | 0.18 | 0.23 | met |
| OTA1 / OTA2 differential phase margin | at least 60 deg | 81.4 / 84.7 | 83.3 / 85.6 | 78.8 / 83.3 | met |
| CMFB1 / CMFB2 phase margin | at least 45 deg | 88.8 / 91.0 | 89.4 / 91.1 | 88.4 / 91.0 | met |
| bias start-up from a 100 us ramp | at most 200 us | 84.4 | 86.8 | 83.0 | met |

In the model row the model read 250.12, 249.67 and 250.34 Hz against the transistors' 249.61, 249.22 and
249.77 Hz, and a DC gain of -0.081, -0.120 and -0.050 dB against -0.089, -0.128 and -0.059 dB.

The divider's rows have no corners. Its self-checking bench and reset test ran in Icarus, and its layout
through the stock OpenROAD flow, in the same run, with the same figures as in the `signoff sim` runs of
commit 4a47706 (divider) and of the files of commit ad37b96 (flow).

| row | limit | figure | status |
|---|---|---|---|
| divider bench: missing, extra, shortened or misplaced clkf pulses | 0 | 0 of 33650 | met |
| divider reset test: unknown clkf samples from time zero | 0 | 0 of 33518 | met |
| routing violations of the divider | 0 | 0 | met |
| divider's worst slack at the slow / fast corner, 5 % derate | at least 0 ns | 0.264 / 0.111 | met |

Rows of the project's own, from the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| integrator 1 / 2 summing node against vcmi at the end, range A | within 50 mV | -1.6 / -2.2 | -1.9 / -2.2 | 1.5 / -1.0 |
| the same, range B | within 50 mV | 1.4 / -5.4 | -2.9 / -3.0 | 21.1 / -11.4 |
| the same 0.1 ms after release, range A | within 50 mV | -5.4 / -4.4 | -1.2 / -1.3 | -11.3 / -8.6 |
| the same 0.1 ms after release, range B | within 50 mV | -8.7 / -8.2 | -2.2 / -2.0 | -25.7 / -24.8 |
| shortest p1 pulse of the record, range A / B | at least 3.75 us | 3.835 / 3.859 | 3.833 / 3.819 | 3.864 / 3.863 |
| output change over the last 0.5 us before each p1 falls, range A / B | at most 60 uV | 0.006 / 0.30 | 0.12 / 1.21 | 0.003 / 0.026 |
| vcmo / vcmi against VDD/2 and VDD/4 through reset | within 5 mV | 0.016 / 0.034 | 0.003 / 0.008 | 0.204 / 0.223 |
| output common mode at the end of reset | within 20 mV | 3.09 | -1.34 | 9.95 |
| phase non-overlap | 20 to 150 ns | 45.5 | 62.2 | 37.1 |
| early-phase lead | at least 10 ns | 21.2 | 29.4 | 17.2 |
| slowest phase edge, 10 to 90 % | at most 20 ns | 1.67 | 2.73 | 1.31 |
| OTA1 / OTA2 transfer settling to 0.01 % | at most 3.5 us | 0.26 / 0.35 | 0.37 / 0.51 | 0.17 / 0.23 |
| OTA1 / OTA2 gain-boost loop phase margin | at least 45 deg | 72.4 / 72.5 | 72.9 / 73.0 | 71.1 / 71.2 |
| OTA1 gain with its loads, as the tone bench gives it to the model | at least 66 dB | 83.6 | 85.7 | 80.6 |
| smallest saturation margin at the corner's supply | at least 50 mV | 76.1 | 58.2 | 101.0 |
| the same at 1.08 V / 1.32 V | at least 50 mV | 69.2 / 82.5 | 58.2 / 91.1 | 83.7 / 101.0 |
| OTA1 / OTA2 output range per side at 1.08 V | at least 165 mV | 271.0 / 271.4 | 328.4 / 328.2 | 180.1 / 179.5 |
| integrator 2's share of the output offset, sigma | at most 0.3 mV | 0.0014 | - | - |
| offset without mismatch (floor and layout) | within 0.3 mV | -0.0014 | - | - |
| first-integrator array's charge gain, extracted | 0.99 to 1.01 | 0.9975 | 0.9977 | 0.9972 |

The tone bench also printed the prefilter's pole from its .ac, loaded by the sampling capacitor: 4599,
3024 and 7815 Hz at tt, ss_cold and ff_hot. The step fit's first-order pole, 3071 Hz at ss_cold, also
holds the load of the sampling capacitor (design notes, What the step fit's prefilter pole holds).

The same runs applied the planted faults to copies: the phase generator with its p1 and p1e drivers
swapped failed the early-lead row, a boost amplifier's reference on its input node failed the row on
OTA1's gain, the divider taking a range change at any count failed the divider bench (1979 failures),
and the drawn array with Cinp's top plate left open failed the array's charge-gain row, as each must.
The verdict of signoff/aalf.toml was SIGNOFF PASS, with all 50 rows met, and that of
signoff/aalf_int1_array.toml was SIGNOFF PASS. signoff/pending holds a listed miss of make mc and the
run time T, which the plan sets and no row holds. signoff noted that
one operating point of the swing bench converged only by ngspice's transient fallback. That is one .op of
its bisection at ss_cold, where the outputs then rest 0.4 mV below the clocked common mode (0.5371 against
0.5375 V), against 0.05 mV at tt (design notes, OTA load benches at ss_cold on a transient operating
point).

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
| aalf_ota | cells/aalf_ota.spice | folded cascode with PMOS input and gain-boosted NMOS cascodes, used twice |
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
and builds the divider first. `make help` lists the targets and variables.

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
make layout                           # draws the first-integrator array, DRC, own rule script, LVS, extraction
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
specification's range stops make with a one-line error. `make sim RANGE=A` takes about 5.3 min (T, 316 s
alone at tt on commit fc3ac52, see Run time), as make help says.

`signoff` is the tool that the project needs for sign-off. It runs every bench at the typical, slow and
fast corners, with fixed-seed mismatch where a row asks for it, and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which CI prints. The configuration
is signoff/aalf.toml. It includes signoff/aalf.limits.toml, an equal copy of the locked limits, which
`signoff run` compares with the lock itself.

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
Cfb move per clock against CA, over the 2/115 of the unit counts, with the summing nodes held by the
bench (benches/int1_array_charge.sp). LVS merges parallel capacitors and compares their total within
1 %, so the ratio itself is judged only by this row. Its planted fault
(tests/faults/int1_cin_top_plate_open.patch) leaves Cinp's top plate unconnected, and the row then read
0.58 to 0.60. In edited copies of the extracted netlist at tt it read 0.75 with Cfbp's top plate open and
0.007 with both feedback top plates on the wrong side. A CA one unit short on one side moved it by only
0.43 % (1.0026), so that slip is caught by neither check.

| figure | value |
|---|---|
| area | 70065 um2 (278.7 by 251.4 um) |
| wiring capacitance | 1658 fF |
| DRC, LVS | 0 violations, match |
| charge gain at tt, ss_cold, ff_hot (extracted, limit 0.99 to 1.01) | 0.99746, 0.99770, 0.99722 |
| charge gain on the schematic at the same corners | 0.99992, 0.9999, 0.99994 |
| largest difference of mirrored couplings, phase lines / any net | 0 at the netlist's printed digits / 0.03 fF |
| offset without mismatch at tt, ss_cold, ff_hot (limit -0.3 to 0.3 mV) | -0.0014, -0.0013, -0.0019 mV |

The array's figures come from `signoff run signoff/aalf_int1_array.toml` on 2026-12-25 (SIGNOFF PASS, 10 s
on 8 cores with the planted fault, and the same figures in the CI run of 2e40df2), from `signoff sim ... --schematic` for the schematic row, and from
its extracted netlist for the couplings. The offset comes from `signoff sim signoff/aalf.toml offset_floor`
at each corner on 2026-12-25 with the bench at xtrtol 7 and chgtol 1e-13 (commit 6c6f896), with the
extracted array in the whole filter. The extracted array's
charge gain reads 0.25 % low, partly because its netlist adds about 1.7 fF between the plates of each CA
unit and about 1.1 fF between those of each input or feedback unit. Whole-filter benches simulate the
extracted array.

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
| model | corner_error_pct: the model's range A step against the bench's own range A transistor step with the extracted array, at the same corner |
| divider | failures: the divider's clkf pulses against the bench's own reference in Icarus, and reset_unknowns from its reset test |
| flow | route_violations, slack_slow_ns and slack_fast_ns of the divider through the stock OpenROAD flow, with its area |

## Run time

T, one 400-clock range A transient of the whole filter on one thread, took 316 s (5.3 min) alone on the 8
cores: the model bench's own range A step at tt with the extracted array, `signoff sim signoff/aalf.toml
model --corner tt` on commit fc3ac52 (2026-12-26, from the deck's start to the end of its record;
249.61 Hz and -0.0890 dB). The same deck had taken 448 s alone on commit 04304e4 (2026-12-25), with the
same figures, so the machine's speed moves T by that much. The step runs at gear, reltol 1e-3, xtrtol 7
and chgtol 1e-13. In an earlier run of the same deck it took 280,649 Newton iterations, against 469,981
for the same record at the default chgtol (design notes). xtrtol 12 on top saved a quarter of the time at
tt but stopped with a too-small step at ss_cold, and trapezoidal integration moved the gain by 0.013 dB
at tt and stopped at ff_hot. On a 64-clock record a profiling copy with ideal delays in place of the
phase generator's two delay chains took 0.61 of the time, so T could fall well below 5 min only with a
phase generator whose delays cost next to nothing, and every cheaper delay tried so far stopped the
transient (design notes, Time points of the whole-filter transient).

The CI run of commit f43bc5b on a clean clone, with nothing else running, took 1742 s (29.0 min) on 8
cores from start to end, `signoff run signoff/aalf.toml` 1656 s of it, its rows 1432 s and its planted
faults 222 s (2026-12-26). The divider bench took 1.4 s and the flow 48 s of it. The CI run of commit
126978e had taken 1662 s (27.7 min), `signoff run signoff/aalf.toml` 1597 s of it, its planted faults
217 s. Inside that run each range A step took 298 to 330 s, each range B step 647 to 730 s, each
ripple sample 587 to 623 s, each start-up run 224 to 237 s, each model bench 349 to 421 s (its own range A
step with the block simulations and the model) and each tone bench 58 to 122 s, and the 30 offset samples
1085 s together. The CI run of commit 04304e4 had taken 2407 s on the same script. The CI time is within
the plan's 30 minutes and T is over its 5, so T stands on signoff/pending as run_time. `make sim RANGE=A`
runs the same deck as T.

## Documents

doc/datasheet.md is the IP's datasheet: its ports, operating conditions, every figure at each corner with
its source and run, output timing, curves, area and the model's use.
doc/design_review.rst holds the reviews of the plan, of the first landing, of the phase generator and
reset proposals and of the drawn array, and doc/design_notes.rst every design failure met, with its cause and fix, and the tool
facts learned. crossings/results.md and mc/results_a.md, mc/results_b.md are the generated results of
`make crossings` and `make mc`, failures included, each naming the commit its runs were made on.
