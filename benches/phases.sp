AALF phase generator behind the range divider, range A, range B and reset

.include $ROOT/cells/aalf_phases.spice
.include $ROOT/rtl/aalf_divider.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the phase generator on its own source for its current
vdd vdd 0 {vdd}
vphases vdd_phases 0 {vdd}

* 128 kHz clock, low at t = 0, 5 ns edges
vclk clk_source 0 pulse(0 {vdd} 3.90625u 5n 5n 3.90125u 7.8125u)
rclk clk_source clk 1k
cclk clk 0 20f ; wire estimate

* reset for two periods, released in a clk low phase, asserted again in a passed clk high phase
vrst rst_source 0 pwl(0 0 17u 0 17.005u {vdd} 200.5u {vdd} 200.505u 0)
rrst rst_source rst_n 1k
crst rst_n 0 20f ; wire estimate

* range B from 60 us to 140 us, both changes away from clk edges
vrange range_source 0 pwl(0 0 60u 0 60.005u {vdd} 140u {vdd} 140.005u 0)
rrange range_source range_sel 1k
crange range_sel 0 20f ; wire estimate

xdivider clk rst_n range_sel clkf vdd 0 aalf_divider
cclkf clkf 0 20f ; wire estimate

xphases clkf p1 p1b p1e p1eb p2 p2b p2e p2eb vdd_phases 0 aalf_phases

* line loads of 0.3 pF, about 20 switch gates each as one 256 fF cap_cmim, plus wiring
xload1 p1 0 cap_cmim w=13u l=13u
xload2 p1b 0 cap_cmim w=13u l=13u
xload3 p1e 0 cap_cmim w=13u l=13u
xload4 p1eb 0 cap_cmim w=13u l=13u
xload5 p2 0 cap_cmim w=13u l=13u
xload6 p2b 0 cap_cmim w=13u l=13u
xload7 p2e 0 cap_cmim w=13u l=13u
xload8 p2eb 0 cap_cmim w=13u l=13u
cwire1 p1 0 50f ; wire estimate
cwire2 p1b 0 50f ; wire estimate
cwire3 p1e 0 50f ; wire estimate
cwire4 p1eb 0 50f ; wire estimate
cwire5 p2 0 50f ; wire estimate
cwire6 p2b 0 50f ; wire estimate
cwire7 p2e 0 50f ; wire estimate
cwire8 p2eb 0 50f ; wire estimate

.option reltol=1e-4

.control
set num_threads=1
save v(clkf) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(vdd) i(vphases)
tran 10n 215u

let supply = v(vdd)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* pulse counts at mid-rail, and runts as pulses that pass 10 but not 90 percent
let n = length(v(p1))
let above = v(p1) gt half
let p1_pulses = floor(mean(above[1,n-1] gt above[0,n-2]) * (n - 1) + 0.5)
let runts = 0
let failed = 0
foreach line clkf p1 p1b p1e p1eb p2 p2b p2e p2eb
  let over_low = v($line) gt low
  let over_high = v($line) gt high
  let crossings_low = floor(mean(over_low[1,n-1] ne over_low[0,n-2]) * (n - 1) + 0.5)
  let crossings_high = floor(mean(over_high[1,n-1] ne over_high[0,n-2]) * (n - 1) + 0.5)
  let crossings_half = floor(mean((v($line) gt half)[1,n-1] ne (v($line) gt half)[0,n-2]) * (n - 1) + 0.5)
  let runts = runts + abs(crossings_low - crossings_high) / 2
  if crossings_half ne 2 * p1_pulses
    echo "error: $line crosses mid-rail $&crossings_half times against $&p1_pulses p1 pulses"
    let failed = 1
  end
end
* 6 pulses in range A, 3 in range B, 3 in range A up to the reset
if p1_pulses ne 12
  echo "error: $&p1_pulses p1 pulses where the stimulus gives 12"
  let failed = 1
end

* every edge pair, pulse by pulse
define lesser(a, b) (a lt b) * a + (a ge b) * b
define greater(a, b) (a gt b) * a + (a le b) * b
let gap_min = 1
let gap_max = 0
let lead_min = 1
let edge_max = 0
let width_min = 1
let period_b_min = 1
let period_b_max = 0
let previous_rise = 0
let k = 0
if failed ne 0
  let k = p1_pulses
end
while k lt p1_pulses
  let k = k + 1

  * phase 2 off, phase 1 on
  meas tran t_a when v(p2)=$&half fall=$&k > /dev/null
  meas tran t_b when v(p2b)=$&half rise=$&k > /dev/null
  meas tran t_c when v(p2e)=$&half fall=$&k > /dev/null
  meas tran t_d when v(p2eb)=$&half rise=$&k > /dev/null
  meas tran t_e when v(p1)=$&half rise=$&k > /dev/null
  meas tran t_f when v(p1b)=$&half fall=$&k > /dev/null
  meas tran t_g when v(p1e)=$&half rise=$&k > /dev/null
  meas tran t_h when v(p1eb)=$&half fall=$&k > /dev/null
  let off = greater(greater(t_a, t_b), greater(t_c, t_d))
  let on = lesser(lesser(t_e, t_f), lesser(t_g, t_h))
  let gap_min = lesser(gap_min, on - off)
  let gap_max = greater(gap_max, on - off)
  let lead_min = lesser(lead_min, lesser(t_a, t_b) - t_c)
  let rise = t_e

  * phase 1 off, phase 2 on
  meas tran t_a when v(p1)=$&half fall=$&k > /dev/null
  meas tran t_b when v(p1b)=$&half rise=$&k > /dev/null
  meas tran t_c when v(p1e)=$&half fall=$&k > /dev/null
  meas tran t_d when v(p1eb)=$&half rise=$&k > /dev/null
  meas tran t_e when v(p2)=$&half rise=$&k > /dev/null
  meas tran t_f when v(p2b)=$&half fall=$&k > /dev/null
  meas tran t_g when v(p2e)=$&half rise=$&k > /dev/null
  meas tran t_h when v(p2eb)=$&half fall=$&k > /dev/null
  let off = greater(greater(t_a, t_b), greater(t_c, t_d))
  let on = lesser(lesser(t_e, t_f), lesser(t_g, t_h))
  let gap_min = lesser(gap_min, on - off)
  let gap_max = greater(gap_max, on - off)
  let lead_min = lesser(lead_min, lesser(t_a, t_b) - t_c)
  let width_min = lesser(width_min, t_a - rise)

  * range B period, between the pulses at about 113, 145 and 176 us
  if previous_rise gt 100u
    if rise lt 180u
      let period_b_min = lesser(period_b_min, rise - previous_rise)
      let period_b_max = greater(period_b_max, rise - previous_rise)
    end
  end
  let previous_rise = rise

  * 10 to 90 percent edges of every line
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    meas tran t_a trig v($line) val=$&low rise=$&k targ v($line) val=$&high rise=$&k > /dev/null
    meas tran t_b trig v($line) val=$&high fall=$&k targ v($line) val=$&low fall=$&k > /dev/null
    let edge_max = greater(edge_max, greater(t_a, t_b))
  end
end

if period_b_max eq 0
  echo "error: no range B period between 100 and 180 us"
  let failed = 1
end
if period_b_max - period_b_min gt 0.1u
  echo "error: range B periods from $&period_b_min to $&period_b_max"
  let failed = 1
end

* supply of the phase generator over six whole periods of range A
meas tran phases_current avg i(vphases) from=40u to=86.875u > /dev/null

if failed eq 0
  let nonoverlap_ns = gap_min * 1e9
  let nonoverlap_max_ns = gap_max * 1e9
  let early_lead_ns = lead_min * 1e9
  let edge_ns = edge_max * 1e9
  let p1_width_us = width_min * 1e6
  let range_b_period_us = period_b_min * 1e6
  let phases_current_ua = -phases_current * 1e6
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
  echo "early_lead_ns = $&early_lead_ns"
  echo "edge_ns = $&edge_ns"
  echo "p1_width_us = $&p1_width_us"
  echo "range_b_period_us = $&range_b_period_us"
  echo "p1_pulses = $&p1_pulses"
  echo "runt_pulses = $&runts"
  echo "phases_current_ua = $&phases_current_ua"
end
.endc

.end
