AALF charge per clock of the first-integrator array against its integrating capacitors
* the summing nodes and v1 are held by bench sources, so the charge that the sources take is the
* charge that the array moves: each clock Cin and Cfb move Cin V + Cfb V2 with the input and v2 held
* at V and -V2 differential, and a differential step of V on v1 moves CA V.
* charge_gain is their ratio for the same voltage over the 2/115 that the unit counts give, 1 when
* every unit is wired.

.param tclk=7.8125u tedge=5n tgap=50n tearly=25n rsource=1k
.param vcmo={vdd/2} vcmi={vdd/4} vdiff=0.2 vhold=0.1
.csparam vdiff={vdiff} vhold={vhold}
.param tstep={7*tclk+1u}

vdd vdd 0 {vdd}
vcmosource vcmo 0 {vcmo}
vcmisource vcmi 0 {vcmi}
vrst rst 0 0

* phases, p1 in the first half of each clock, early phases falling 25 ns ahead
* p1 starts high, so that every plate has a dc path at the operating point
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

* input at +V and v2 at -V2 differential, about vcmo
* V2 is half of V, so that a feedback unit wired to the input moves a different charge. With equal
* voltages vfp and v2n are the same level, and such a slip would not show.
vfpsource vfpin 0 {vcmo+vdiff/2}
vfnsource vfnin 0 {vcmo-vdiff/2}
v2psource v2pin 0 {vcmo-vhold/2}
v2nsource v2nin 0 {vcmo+vhold/2}
rvfp vfpin vfp {rsource}
rvfn vfnin vfn {rsource}
rv2p v2pin v2p {rsource}
rv2n v2nin v2n {rsource}

* summing nodes held at vcmi, v1 stepped by V differential in the middle of a p1
vsump sump 0 {vcmi}
vsumn sumn 0 {vcmi}
v1psource v1p 0 pwl(0 {vcmo} {tstep} {vcmo} {tstep+100n} {vcmo+vdiff/2})
v1nsource v1n 0 pwl(0 {vcmo} {tstep} {vcmo} {tstep+100n} {vcmo-vdiff/2})

* charge meters: the simulator integrates each source current on a 10 pF bench capacitor
* a measure's integral over the saved points read 1 to 3 % low, because it misses the switching spikes
fmeterp 0 chargep vsump 1
fmetern 0 chargen vsumn 1
cmeterp chargep 0 10p
cmetern chargen 0 10p
rmeterp chargep 0 1e11
rmetern chargen 0 1e11

xarray vfp vfn v2p v2n sump sumn v1p v1n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd 0 aalf_int1_array

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 chgtol=1e-17 method=gear
save v(chargep) v(chargen)
tran 1n 58.1875u 0 5n

* clocks 3 to 7 of the 128 kHz clock, then the step alone, inside p1 of clock 7
let charge = (v(chargep) - v(chargen))*10p
meas tran clock3 find charge at=23.4375u
meas tran clock7 find charge at=54.6875u
meas tran before find charge at=55.1875u
meas tran after find charge at=57.6875u
let perclock = (clock7 - clock3)/4
let charge_gain = -(perclock/((vdiff + vhold)/2))/((after - before)/vdiff)*115/2
echo "charge_gain = $&charge_gain"
.endc

.end
