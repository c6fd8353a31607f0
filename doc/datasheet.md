# AALF switched-capacitor low-pass filter

AALF is a fully differential, second-order switched-capacitor Butterworth low-pass filter for the ECG
channel of a wearable patch chip on IHP SG13G2. It is placed between the instrumentation amplifier and
the ADC. The corner is 250 Hz in diagnostic range A and 62.5 Hz in monitor range B. It is set by the
128 kHz clock and by capacitor ratios, never by an absolute resistor or capacitor, so it moves by only
0.22 % over the three corners of process, supply and temperature.

Features:

- Butterworth corner of 250 Hz (range A) or 62.5 Hz (range B), selected by one pin and changed without
  a clock glitch
- parasitic-insensitive integrators that switch both plates of every cap_cmim, with early phases on the
  summing-node switches
- passive rhigh and cap_cmim anti-alias prefilter near 4.6 kHz
- 25 uA from 1.2 V when clocked, 1.08 to 1.32 V supply on sg13_lv devices, -20 to 85 C
- 69 dB or more of supply ripple rejection at 1 kHz, 1.55 mV output offset sigma without trim
- a real-valued SystemVerilog model for chip simulations, with parameters from block simulations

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

## Functional description

The two integrators form a loop with exactly one clock of delay, in which integrator 1 delays and
integrator 2 does not. Integrator 1 takes the prefilter's output through Cin and the filter's output
through Cfb onto CA. Integrator 2 takes v1 through C2 onto CB and is damped through CQ. With Cin = Cfb = C2 = CQ = 1 unit
and CA = 115, CB = 58 units of 200 fF, the exact corner is 250.5 Hz at fc/fs = 1/512 and the DC gain is
Cin/Cfb, 0 dB.

The divider passes every clk pulse in range A and one in four in range B, so the filter clock is 128 kHz
or 32 kHz and the ratio fc/fs, and with it every charge equation, is the same in both ranges. range_sel
is synchronised to clk and takes effect only at the end of a range B cycle. No clkf pulse is shortened,
and every p1 lasts one clk high phase (3.9 us) in both ranges.

rst_n low stops clkf after the current clk high phase, ties both summing nodes to vcmi and the OTA
outputs to VDD/2, and holds the common-mode feedback at its references. After rst_n rises, clkf restarts with a whole
pulse on the fourth clk rising edge in range A and on the seventh in range B, and the filter starts from
zero. While rst_n is low, the reset dividers of both CMFBs conduct, and the filter draws about 15 uA more
than when clocked (1.2 V across two dividers of about 160 kOhm), so holding rst_n low saves no power.

The output changes once a filter clock. It is settled at the end of p1, and it kicks for a few hundred
nanoseconds at each phase edge as CQ and Cfb return to v2 against the load. An ADC samples it in the
window that ends 50 ns before p1 falls (see Output timing).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog input | common mode VDD/2 within 0.1 V, 0.6 V peak-to-peak differential full scale |
| voutp, voutn | analog output | common mode VDD/2, settled at the end of p1, load up to 1 pF per side |
| clk | digital input | 128 kHz, standard-cell levels, 50 % duty cycle |
| range_sel | digital input | 0 for range A, 1 for range B, asynchronous |
| rst_n | digital input | active low, asynchronous assertion, resets the divider and both integrators |

The top cell is aalf_core (cells/aalf_core.spice). The divider is rtl/aalf_divider.sv on
sg13g2_stdcell. Its output passes a kit sg13g2_buf_2 before the phase generator. aalf_divider loads the
logic that make rtl compiles to build/rtl/aalf_divider.vvp. ngspice does not expand the $ROOT of its
sim_args and lower-cases the path, so a deck outside sign-off must write the path out without capital
letters, for example as a relative path. Without the file the transient stalls with clkf low.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 25 | 85 | C |
| clock frequency | | 128 | | kHz |
| input common mode | VDD/2 - 0.1 | VDD/2 | VDD/2 + 0.1 | V |
| differential input, peak to peak | | | 0.6 | V |
| load per output, to ground | | | 1 | pF |

The corners are those of the specification. tt is typical transistors at 1.2 V and 25 C. ss_cold is slow
transistors at 1.08 V and -20 C with worst-case rhigh and cap_cmim. ff_hot is fast transistors at 1.32 V
and 85 C with best-case rhigh and cap_cmim.

## Electrical characteristics

The figures come from the runs listed under Runs. Source names what was simulated. Transistors with the
drawn blocks extracted means the whole filter on transistors, with the first-integrator array and both
amplifiers as their extracted layouts (capacitance only, each amplifier device's fingers merged) and
every other block from its schematic. Extracted amplifiers means the amplifiers' own benches, with the
amplifiers extracted and the bias and CMFB from their schematics. Model means the SystemVerilog model
with its parameters from block simulations at the same corner.

| parameter | condition | source | run | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|---|
| corner, range A | step fit, 0.2 V step, 400 clocks | transistors with the drawn blocks extracted | C | 242.5 to 257.5 | 249.62 | 249.22 | 249.77 | Hz |
| corner, range B | the same | transistors with the drawn blocks extracted | C | 60.625 to 64.375 | 62.486 | 62.495 | 62.470 | Hz |
| DC gain, range A | the same fit | transistors with the drawn blocks extracted | C | -0.2 to 0.2 | -0.089 | -0.127 | -0.059 | dB |
| DC gain, range B | the same fit | transistors with the drawn blocks extracted | C | -0.2 to 0.2 | -0.036 | -0.045 | -0.030 | dB |
| alias rejection | 127.95 kHz tone against an equal 50 Hz tone, range A | model with the prefilter's .ac | C | at least 20 | 28.7 | 32.3 | 24.2 | dB |
| supply ripple rejection | 20 mV at 1 kHz on vdd, range A, worse of two mismatch samples | transistors with the drawn blocks extracted | C | at least 46 | 74.5 | 77.7 | 69.1 | dB |
| input noise, 0.5 to 250 Hz | range A, estimate from .noise and kT/C | extracted amplifiers, estimate | C | at most 60 | 51.6 | | | uVrms |
| supply current | range A, clocked | transistors with the drawn blocks extracted | C | at most 36 | 25.3 | | | uA |
| output offset, sigma | 30 fixed-seed mismatch samples, no trim | transistors with the drawn blocks extracted | C | at most 3 | 1.55 | | | mV |
| model corner against transistors | range A | model and transistors with the drawn blocks extracted | C | within 1.5 | 0.20 | 0.18 | 0.23 | % |
| model corner | range A | model | C | | 250.12 | 249.67 | 250.34 | Hz |
| model DC gain | range A | model | C | | -0.081 | -0.120 | -0.050 | dB |
| output settling before p1 falls | change over the 0.5 us that end 50 ns before p1 falls, range A / B | transistors with the drawn blocks extracted | C | at most 60 | 0.011 / 0.28 | 0.12 / 1.19 | 0.006 / 0.031 | uV |
| p1 width, shortest of the record | range A / B | transistors with the drawn blocks extracted | C | at least 3.75 | 3.836 / 3.859 | 3.833 / 3.819 | 3.865 / 3.863 | us |
| phase non-overlap | | schematic | C | 20 to 150 | 45.5 | 62.2 | 37.1 | ns |
| early-phase lead | | schematic | C | at least 10 | 21.2 | 29.4 | 17.2 | ns |
| slowest phase edge, 10 to 90 % | | schematic | C | at most 20 | 1.67 | 2.73 | 1.31 | ns |
| bias start-up | from a 100 us supply ramp | transistors with the drawn blocks extracted | C | at most 200 | 84.4 | 86.8 | 83.0 | us |
| output common mode at the end of reset | against vcmo | transistors with the drawn blocks extracted | C | within 20 | 3.11 | -1.32 | 10.00 | mV |
| vcmo / vcmi through reset | against VDD/2 and VDD/4 | transistors with the drawn blocks extracted | C | within 5 | 0.013 / 0.031 | 0.003 / 0.007 | 0.196 / 0.211 | mV |
| summing nodes 1 / 2 against vcmi, end of the step, range A | | transistors with the drawn blocks extracted | C | within 50 | -1.8 / -2.0 | -2.0 / -2.2 | 0.4 / -0.6 | mV |
| the same, range B | | transistors with the drawn blocks extracted | C | within 50 | 0.4 / -4.6 | -3.1 / -2.8 | 17.0 / -8.8 | mV |
| the same 0.1 ms after release, range A | | transistors with the drawn blocks extracted | C | within 50 | -5.3 / -4.2 | -1.2 / -1.3 | -10.9 / -8.0 | mV |
| the same 0.1 ms after release, range B | | transistors with the drawn blocks extracted | C | within 50 | -7.8 / -7.3 | -2.0 / -1.8 | -22.6 / -21.5 | mV |
| integrator 2's share of the output offset, sigma | 30 fixed-seed mismatch samples | transistors with the drawn blocks extracted | C | at most 0.3 | 0.0014 | | | mV |
| output offset without mismatch | bench floor and drawn blocks | transistors with the drawn blocks extracted | C | within 0.3 | 0.001 | | | mV |
| smallest saturation margin, OTAs and bias | at the corner's supply | extracted amplifiers | C | at least 50 | 76.1 | 58.2 | 101.0 | mV |
| the same at 1.08 V / 1.32 V | | extracted amplifiers | C | at least 50 | 69.2 / 82.5 | 58.2 / 91.1 | 83.7 / 101.0 | mV |
| OTA1 / OTA2 output range per side with 60 dB of gain | at 1.08 V | extracted amplifiers | C | at least 165 | 271.7 / 271.6 | 328.5 / 328.0 | 179.2 / 178.6 | mV |
| OTA1 / OTA2 differential phase margin | with their loads | extracted amplifiers | C | at least 60 | 81.4 / 84.8 | 83.3 / 85.8 | 78.7 / 83.5 | deg |
| OTA1 / OTA2 common-mode phase margin | switched-capacitor CMFB | extracted amplifiers | C | at least 45 | 87.9 / 90.3 | 88.5 / 90.4 | 87.4 / 90.3 | deg |
| OTA1 / OTA2 gain-boost loop phase margin | | extracted amplifiers | C | at least 45 | 72.2 / 72.1 | 72.5 / 72.5 | 71.1 / 71.0 | deg |
| OTA1 / OTA2 transfer settling to 0.01 % | with the integrators' capacitors | extracted amplifiers | C | at most 3.5 | 0.26 / 0.35 | 0.38 / 0.51 | 0.17 / 0.23 | us |
| OTA1 DC gain | with its loads, as the model takes it | extracted amplifiers | C | at least 66 | 83.6 | 85.7 | 80.6 | dB |
| prefilter pole | .ac, loaded by the sampling capacitor | schematic | C | | 4599 | 3024 | 7815 | Hz |
| prefilter attenuation at 127.95 kHz | .ac against 1 Hz, loaded by the sampling capacitor | schematic | C | at least 20 | 28.9 | 32.5 | 24.3 | dB |
| first-integrator array charge gain | Cin and Cfb against CA for the same voltage, over 2/115 | extracted array | C | 0.99 to 1.01 | 0.9973 | 0.9976 | 0.9971 | |
| second-integrator array charge gain | C2 and CQ against CB for the same voltage, over 2/58 | schematic | C | 0.99 to 1.01 | 0.99992 | 0.99988 | 0.99995 | |
| divider bench failures | 33650 clkf pulses judged | logic, Icarus | C | 0 | 0 | | | |
| divider unknown outputs from time zero through reset | 33518 samples | logic, Icarus | C | 0 | 0 | | | |
| divider routing violations | after detailed routing | routed divider | C | 0 | 0 | | | |
| divider worst slack, 5 % derate | slow / fast Liberty, one loaded at a time | routed divider | C | at least 0 | 0.264 / 0.111 | | | ns |

A limit in the table is the specification's where the specification sets one, and the project's own
otherwise. Ripple rejection also meets the specification's stretch row of 60 dB.

## Output timing

![output over a few clocks](datasheet_output_kick.png)

The output is valid in the last part of p1. At each phase edge it kicks by up to a fifth of its value for
a few hundred nanoseconds, as CQ and Cfb come back from vcmo onto v2 against the 1 pF load. Over the
0.5 us that end 50 ns before p1 falls it changes by at most 1.21 uV at every corner in both ranges,
against 60 uV (0.01 % of the 0.6 V full scale). An ADC should therefore sample within that window,
which starts about 3.3 us after p1 rises. The plot shows the end of the range A step at ss_cold, less
the value at the next ADC instant, with the windows shaded. The model gives this settled value and changes its output
once a filter clock, at the start of p2.

## Characteristic curves

![step responses](datasheet_step.png)

The step responses show the output at the instants an ADC samples it, 50 ns before each p1 falls, for a
0.2 V differential step. Solid lines are the transistors with the drawn blocks extracted, dashed lines the
model with each corner's parameters. At the last sample of the range A record the model lies 0.17 to
0.19 mV above the transistors.

![magnitude response](datasheet_magnitude.png)

The magnitude response is the model's, from tones through its prefilter at each corner. The markers are
the transistors' fitted corner, at their DC gain less 3 dB, and their DC gain, placed at 1 Hz.

![alias response near 128 kHz](datasheet_alias.png)

Tones near 128 kHz fold to within 2 kHz of DC. The alias response is the model's output at the folded
frequency against its 50 Hz gain, in range A. At 127.95 kHz it equals the alias row at each corner.

Each plot is drawn by tools/datasheet_plots.py from the run that its caption names. `make plots RUN=folder
RUN_NAME="..."` draws them again from the folder that a sign-off run leaves. The committed plots come
from run C, and the model runs behind the range B steps, the magnitude response and the alias response
were made by the script with that run's parameters at each corner.

## Area

| block | area (um2) | basis |
|---|---|---|
| aalf_int1_array, first-integrator array | 70065 | drawn (278.7 by 251.4 um) |
| aalf_divider | 8072 | routed by the stock flow (87.36 by 92.4 um die, cells 668 um2) |
| aalf_prefilter | 50398 | estimate |
| aalf_int2_array | 28241 | estimate |
| aalf_bias | 9746 | estimate |
| aalf_ota, two of them | 9653 | drawn (51.8 by 93.2 um each) |
| aalf_cmfb, two of them | 2658 | estimate |
| aalf_phases | 2579 | estimate |
| total | 181412 | drawn, routed and estimated |

An estimate adds the footprints of a block's devices (each transistor's fingers and diffusions with
0.5 um around them, each rhigh with its heads, each cap_cmim at the array's 14 um pitch for an 11.5 um
unit) and multiplies them by 1.19, the share that wiring, switches and the dummy ring add in the drawn
array. The same estimate gives 54843 um2 for the drawn array itself, 22 % below its drawn area, and
2388 um2 for one amplifier, half of its drawn 4827 um2, so the estimates of the blocks with many
transistors are likely lower still. The three kit gates at the top level are left out. `make area` prints them (tools/area_estimate.py, on commit
ad37b96).

![drawn first-integrator array](datasheet_array.png)

The array holds 234 active units in 13 rows of 18 inside a ring of 66 dummy units tied to vss. Side n is
the mirror image of side p, the halves of each row alternate between the sides, and Cin and Cfb sit in
the centre row. The two CA centroids (the crosses) lie in the centre row, 0.67 of a pitch (9.4 um)
apart. The plot takes each unit's nets from the drawn layout's own connectivity.

![drawn amplifier](aalf_ota.png)

The amplifier is drawn once and used twice. From the top, a well tied to vdd holds the top sources, the
tail and the PMOS cascodes, a well tied to tail holds the input pair, and the substrate below holds the
NMOS cascodes, a boost amplifier in its own well on each side, and the folding sinks. The top sources and
the input pair lie in rows of two-finger units ordered ABBA over BAAB, so both halves share one centroid,
and the folding sinks in ten rows of two units between dummy fingers. The cascodes and boost amplifiers
of side n are the mirror image of side p. The drawn cell brings each boost output and its cascode gate out
as separate pins, which aalf_ota_wrapper joins, so a chip team that places the cell must join boostp to
casgatep and boostn to casgaten.

## Divider

The divider is a latch-based clock gate (sg13g2_lgcp_1) in front of clk, with a two-bit count and two
synchronisers of two flip-flops each, for rst_n's release and for range_sel. Its enable is cleared at
once by rst_n and set again only through the release synchroniser, and a change of range_sel is taken
only at the terminal count, so clkf never carries a shortened pulse.

| event | clkf |
|---|---|
| range A | every clk pulse |
| range B | one clk pulse in four |
| rst_n falls | the pulse under way ends with clk, then clkf stays low |
| rst_n rises | first whole pulse on the fourth clk rising edge in range A, the seventh in range B |
| range_sel changes | taken at the first terminal count after two clk rising edges |

| figure | value | run |
|---|---|---|
| self-checking bench: missing, extra, shortened or misplaced clkf pulses | 0 of 33650, over 82540 clk pulses | C |
| reset test: unknown clkf samples from time zero | 0 of 33518 | C |
| routing violations | 0 | C |
| worst slack at the slow / fast corner, 5 % derate (hold) | 0.264 / 0.111 ns | C |
| worst setup slack | 7809 ns | C |
| cells | 35, 667.7 um2 | C |
| core, die | 53.76 by 56.7 um, 87.36 by 92.4 um | C |

The self-checking bench (rtl/aalf_divider_tb.sv) compares clkf with a reference of its own over range
changes at every count and at 250 points of the clk period in both directions, resets asserted and
released in both clk phases, 4000 seeded random actions and long runs of both ranges. The reset test
(rtl/aalf_divider_reset_tb.sv) samples clkf in both ranges from time zero with clk low. With clk high at
time zero, the clock gate's latch leaves clkf unknown until clk first falls, whatever rst_n does, while
the analog reset holds both integrators. The die is as large as the stock power grid needs, and the
cells would take about 700 um2 in a chip's own rows.

![routed divider](aalf_divider_layout.png)

## Model for chip simulations

model/aalf_model.sv is instantiated with real-valued ports:

```
real vp, vn, op, on;
aalf_model #(.RANGE(1'b1)) u_lpf (.clk(clk), .vinp(vp), .vinn(vn), .voutp(op), .voutn(on));
```

RANGE 1'b0 is range A and 1'b1 range B. clk is the 128 kHz clock, and model/ must be on the include
path (`-I model`), where model/aalf_model_parameters.svh holds the typical parameters. The model runs in
Icarus 13 (`iverilog -g2012`) and Verilator 5 (`verilator --binary`). It has no reset, so in range B it
keeps the first clk pulse after time zero and every fourth one after it.

The prefilter is an exact first-order update between input events. Each integrator is its charge
equation at the filter clock, with its amplifier's finite gain and incomplete settling, and the
sampling capacitor takes its share of the prefilter's charge at each p1. Its corner agrees with the
transistors within 0.23 % at every corner. It leaves out the output's kicks at the phase edges, noise,
offset and the supply.

| parameter | meaning | default |
|---|---|---|
| PREFILTER_HZ | prefilter pole, loaded by the sampling capacitor | 4599.11 Hz |
| PREFILTER_LOSS | prefilter DC loss at the 128 kHz clock in range A | 0.009188 |
| OTA1_GAIN_DB, OTA2_GAIN_DB | each amplifier's differential DC gain with its loads | 83.6053, 83.5425 dB |
| OTA1_SETTLE_US, OTA2_SETTLE_US | each amplifier's transfer settling to 0.01 % | 0.260959, 0.349053 us |
| OUTPUT_CM_V | output common mode (vcmo) | 0.599977 V |

The defaults are those of tt. For another corner, compile a parameter file of the same form ahead of the
model: the tone and model benches write one at their own corner (parameters.json and
aalf_model_parameters.svh in their run folders).

## Runs

| run | what was run |
|---|---|
| C | the CI run (.ci/run) of commit f0dc0ae on a clean clone, 2026-12-26: `signoff run` of signoff/aalf.toml, signoff/aalf_int1_array.toml and signoff/aalf_ota.toml (SIGNOFF PASS each), and of signoff/aalf_int2_array.toml and signoff/aalf_prefilter.toml (SIGNOFF OPEN, their blocks not drawn yet) |
