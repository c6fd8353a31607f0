AALF differential dc gain of both OTAs with their integrator loads

.include $ROOT/benches/ota_loads.spice
.include $ROOT/benches/ota_dc_loops.spice

.control
* gain at the OTA's own pins
* Both loops are driven at once through their series probes, since the two integrators share only the
* bias. The ratio of output to input at the pins is the OTA's gain whatever the loop around it, and it
* is read at 10 Hz and again at 100 Hz to show that it is flat there.
let gain1low = -1
let gain1high = -1
let gain2low = -1
let gain2high = -1
let outputcm = -1
let outputcm = {$tranplot}.settledcmo

save v(g1p) v(g1n) v(o1p) v(o1n) v(g2p) v(g2n) v(o2p) v(o2n)
alter @vprobe1p[acmag] = 1
alter @vprobe1n[acmag] = 1
alter @vprobe1n[acphase] = 180
alter @vprobe2p[acmag] = 1
alter @vprobe2n[acmag] = 1
alter @vprobe2n[acphase] = 180
ac dec 10 10 100
set gainplot = $curplot
let gain1 = mag((v(o1p) - v(o1n))/(v(g1p) - v(g1n)))
let gain2 = mag((v(o2p) - v(o2n))/(v(g2p) - v(g2n)))
meas ac low1 find gain1 at=10
meas ac high1 find gain1 at=100
meas ac low2 find gain2 at=10
meas ac high2 find gain2 at=100
setplot const
let gain1low = {$gainplot}.low1
let gain1high = {$gainplot}.high1
let gain2low = {$gainplot}.low2
let gain2high = {$gainplot}.high2

if gain1low > 1 & gain1high > 1 & gain2low > 1 & gain2high > 1 & outputcm > 0
  let ota1_gain_db = 20*log10(gain1low)
  let ota2_gain_db = 20*log10(gain2low)
  let ota1_gain_100hz_db = 20*log10(gain1high)
  let ota2_gain_100hz_db = 20*log10(gain2high)
  let vcmo_v = outputcm
  echo "ota1_gain_db = $&ota1_gain_db"
  echo "ota2_gain_db = $&ota2_gain_db"
  echo "ota1_gain_100hz_db = $&ota1_gain_100hz_db"
  echo "ota2_gain_100hz_db = $&ota2_gain_100hz_db"
  echo "vcmo_v = $&vcmo_v"
else
  echo "error: the gain analysis failed"
end
.endc

.end
