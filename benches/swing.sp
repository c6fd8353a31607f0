AALF output range of each OTA with its integrator loads

.include $ROOT/benches/ota_loads.spice

.control
* dc holds
* The sweep needs each OTA open at DC, so the dc feedback is removed. The output common mode is about
* 3000 times as sensitive to cmfb as the level that a transient can read, so each hold is set by
* bisection until .op puts the outputs at the clocked common mode.
foreach feedback ehold1p ehold1n ehold2p ehold2n ecmservo1p ecmservo1n ecmservo2p ecmservo2n
  alter $feedback gain = 0
end
setplot const
let low1 = offset1 - 0.01
let high1 = low1 + 0.02
let low2 = offset2 - 0.01
let high2 = low2 + 0.02
let step = 0
while step < 30
  let middle1 = (low1 + high1)/2
  let middle2 = (low2 + high2)/2
  alter vcmhold1 dc = middle1
  alter vcmhold2 dc = middle2
  op
  set opplot = $curplot
  setplot const
  let cm1 = ({$opplot}.v(o1p) + {$opplot}.v(o1n))/2
  let cm2 = ({$opplot}.v(o2p) + {$opplot}.v(o2n))/2
  if cm1 > target1
    let low1 = middle1
  else
    let high1 = middle1
  end
  if cm2 > target2
    let low2 = middle2
  else
    let high2 = middle2
  end
  destroy $opplot
  let step = step + 1
end
let hold1 = (low1 + high1)/2
let hold2 = (low2 + high2)/2
alter vcmhold1 dc = hold1
alter vcmhold2 dc = hold2

* the hold must lie inside its bracket, within a few uV of the clocked average
let cmfb1_hold_uv = (hold1 - offset1)*1e6
let cmfb2_hold_uv = (hold2 - offset2)*1e6
echo "cmfb1_hold_uv = $&cmfb1_hold_uv"
echo "cmfb2_hold_uv = $&cmfb2_hold_uv"

* output range
* One input is swept with cmfb held at the clocked CMFB's level. Each side's range is the excursion from
* its operating point over which its own incremental gain d(out)/d(in) stays at 1000 (60 dB) or more.
* Each side is read in both directions.
foreach ota 1 2
  dc vdrive{$ota} -1.5m 1.5m 0.5u
  let risingside = v(o{$ota}p)
  let fallingside = v(o{$ota}n)
  let gainp = deriv(risingside)
  let gainn = -deriv(fallingside)
  let halfp = 1000
  let halfn = 1000
  meas dc restp find risingside at=0
  meas dc restn find fallingside at=0
  meas dc lowp find risingside when gainp=halfp cross=1
  meas dc highp find risingside when gainp=halfp cross=last
  meas dc highn find fallingside when gainn=halfn cross=1
  meas dc lown find fallingside when gainn=halfn cross=last
  let upp = (highp - restp)*1e3
  let downp = (restp - lowp)*1e3
  let upn = (highn - restn)*1e3
  let downn = (restn - lown)*1e3
  let peak_db = 20*log10(vecmax(gainp) + vecmax(gainn))
  let smallest = min(min(upp, downp), min(upn, downn))
  echo "ota{$ota}_outp_up_mv = $&upp"
  echo "ota{$ota}_outp_down_mv = $&downp"
  echo "ota{$ota}_outn_up_mv = $&upn"
  echo "ota{$ota}_outn_down_mv = $&downn"
  echo "ota{$ota}_peak_gain_db = $&peak_db"
  echo "ota{$ota}_swing_mv = $&smallest"
end
.endc

.end
