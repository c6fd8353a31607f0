AALF output range of each OTA with its integrator loads

.include $ROOT/benches/ota_loads.spice

.control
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
