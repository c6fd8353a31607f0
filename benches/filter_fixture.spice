* supply, clock, reset and input around the whole filter
* the deck sets range_level, amp, ripple, trel and settle before including this

.include $ROOT/cells/aalf_core.spice
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/rtl/aalf_divider.spice

.param tclk=7.8125u tedge=5n rsource=1k

* the 1e13 ohm shunts give the nodes that cold switches leave open a leakage path
* the decks set xtrtol back to 7 after the xspice bridges have forced it to 1
.option method=gear reltol=1e-3 rshunt=1e13
.param vcm={vdd/2}

* supply with an optional 1 khz ripple of the given peak amplitude
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 1k 0)

* 128 khz bench clock, low at t = 0
vclk clksrc 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk {rsource}
cclk clk 0 20f ; wire and pin estimate

* reset held through the operating point, released in a clock low phase
vrstn rstsrc 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rrstn rstsrc rst_n {rsource}
crstn rst_n 0 20f ; wire and pin estimate

vrange rangesrc 0 {range_level}
rrange rangesrc range_sel {rsource}
crange range_sel 0 20f ; wire and pin estimate

* differential step, settle after reset release, from the instrumentation amplifier's output impedance
vinp inpsrc 0 pwl(0 {vcm} {trel+settle} {vcm} {trel+settle+tedge} {vcm+amp/2})
vinn innsrc 0 pwl(0 {vcm} {trel+settle} {vcm} {trel+settle+tedge} {vcm-amp/2})
rinp inpsrc vinp {rsource}
rinn innsrc vinn {rsource}

xfilter vdd 0 vinp vinn voutp voutn clk range_sel rst_n aalf_core

* operating point hints, the phase lines as clk low leaves them and the references at their ratios
* without them the operating point failed at ss_cold and fell back to a transient one, which started
* vcmo 120 mV high and left the summing nodes 123 mV off vcmi 0.1 ms after release
.nodeset v(xfilter.p1)=0 v(xfilter.p1e)=0 v(xfilter.p1b)={vdd} v(xfilter.p1eb)={vdd}
.nodeset v(xfilter.p2)={vdd} v(xfilter.p2e)={vdd} v(xfilter.p2b)=0 v(xfilter.p2eb)=0 v(xfilter.clkf)=0
.nodeset v(xfilter.vcmo)={vdd/2} v(xfilter.vcmi)={vdd/4}

* adc sampling load
cloadp voutp 0 1p
cloadn voutn 0 1p
