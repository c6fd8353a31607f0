AALF prefilter pole, alias attenuation and DC loss into the sampling capacitors

.include $ROOT/cells/aalf_prefilter.spice
.include $ROOT/cells/aalf_int1_array.spice

.param tclk=7.8125u tedge=5n tgap=50n tearly=25n rsource=1k
.param vcmo={vdd/2} vcmi={vdd/4} vdiff=0.2 clocks=64
.csparam tclk={tclk} tgap={tgap} vdiff={vdiff} clocks={clocks} averaged=8 tstop={clocks*tclk}

vdd vdd 0 {vdd}
vcmosource vcmo 0 {vcmo}
vcmisource vcmi 0 {vcmi}
vrst rst 0 0

* pole
* one unit of cin a side from each prefilter output to vcmi, the level its other plate has in p1
vacp acpsource 0 dc {vcmo} ac 0.5
vacn acnsource 0 dc {vcmo} ac 0.5 180
racp acpsource acinp {rsource}
racn acnsource acinn {rsource}
xpreac acinp acinn acfp acfn 0 aalf_prefilter
xcinacp vcmi acfp cap_cmim w=11.5u l=11.5u
xcinacn vcmi acfn cap_cmim w=11.5u l=11.5u

* dc loss
* The first-integrator array samples the prefilter at 128 kHz with its summing nodes, v1 and v2 held.
* Its phases are those of the array's charge bench, and p1 starts high so that every plate has a dc
* path at the operating point.
vp1 p1source 0 pulse({vdd} 0 {tclk/2-tgap} {tedge} {tedge} {tclk/2+2*tgap-2*tedge} {tclk})
vp1b p1bsource 0 pulse(0 {vdd} {tclk/2-tgap} {tedge} {tedge} {tclk/2+2*tgap-2*tedge} {tclk})
vp1e p1esource 0 pulse({vdd} 0 {tclk/2-tgap-tearly} {tedge} {tedge} {tclk/2+2*tgap+tearly-2*tedge} {tclk})
vp2 p2source 0 pulse(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {tclk/2-2*tgap} {tclk})
vp2b p2bsource 0 pulse({vdd} 0 {tclk/2+tgap} {tedge} {tedge} {tclk/2-2*tgap} {tclk})
vp2e p2esource 0 pulse(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {tclk/2-2*tgap-tearly} {tclk})
rp1 p1source p1 {rsource}
rp1b p1bsource p1b {rsource}
rp1e p1esource p1e {rsource}
rp2 p2source p2 {rsource}
rp2b p2bsource p2b {rsource}
rp2e p2esource p2e {rsource}

* dc input
vinpsource inpsource 0 {vcmo+vdiff/2}
vinnsource innsource 0 {vcmo-vdiff/2}
rinp inpsource inp {rsource}
rinn innsource inn {rsource}
xpre inp inn vfp vfn 0 aalf_prefilter

* held nodes
v2psource v2pin 0 {vcmo}
v2nsource v2nin 0 {vcmo}
rv2p v2pin v2p {rsource}
rv2n v2nin v2n {rsource}
vsump sump 0 {vcmi}
vsumn sumn 0 {vcmi}
v1psource v1p 0 {vcmo}
v1nsource v1n 0 {vcmo}

xarray vfp vfn v2p v2n sump sumn v1p v1n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd 0 aalf_int1_array

.control
set num_threads=1

* a measure that fails keeps what it held, so each figure starts from a value no analysis gives
let polehz = -1
let aliasgain = -1
let reference = -1
let lossfraction = 1e30

* pole against the response at 1 Hz
ac dec 200 1 1meg
set acplot = $curplot
let response = mag(v(acfp) - v(acfn))
let lowgain = response[0]
let target = lowgain/sqrt(2)
meas ac pole when response=$&target cross=1
meas ac alias find response at=127.95k
setplot const
let polehz = {$acplot}.pole
let aliasgain = {$acplot}.alias
let reference = {$acplot}.lowgain

* dc loss
* loss = 1 - vf/vin, with vf sampled 50 ns before each p1 falls, averaged over the last 8 clocks. The
* prefilter's time constant is about 7 clocks at ss_cold, so those clocks hold under 0.1 % of the loss
* still to settle.
option method=gear reltol=1e-5 abstol=1e-14
save v(vfp) v(vfn)
tran 1n $&tstop 0 10n
set tranplot = $curplot
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
  let vf = v(vfp) - v(vfn)
  let total = 0
  let missed = 0
  let clock = clocks - averaged
  while clock < clocks
    let instant = clock*tclk + tclk/2 - tgap - 50n
    let sampled = 1e30
    meas tran sampled find vf at=$&instant
    if abs(sampled) > 1
      let missed = 1
    end
    let total = total + sampled
    let clock = clock + 1
  end
  if missed = 0
    let loss = 1 - total/averaged/vdiff
  end
end
setplot const
let lossfraction = {$tranplot}.loss

if polehz > 0 & aliasgain > 0 & reference > 0 & abs(lossfraction) < 1
  let prefilter_hz = polehz
  let prefilter_alias_db = 20*log10(aliasgain/reference)
  let prefilter_attenuation_db = -prefilter_alias_db
  let first_order_alias_db = -10*log10(1 + (127.95k/polehz)^2)
  let first_order_error_db = prefilter_alias_db - first_order_alias_db
  let prefilter_loss_pct = 100*lossfraction
  echo "prefilter_hz = $&prefilter_hz"
  echo "prefilter_alias_db = $&prefilter_alias_db"
  echo "prefilter_attenuation_db = $&prefilter_attenuation_db"
  echo "first_order_alias_db = $&first_order_alias_db"
  echo "first_order_error_db = $&first_order_error_db"
  echo "prefilter_loss_pct = $&prefilter_loss_pct"
else
  echo "error: an analysis or a measure of the prefilter failed"
end
.endc

.end
