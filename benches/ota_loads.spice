.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/cells/aalf_cmfb.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* cmfb phases
* A transient starts in reset, released at 12 us in a p2 phase, and then runs the 128 kHz clock with
* 50 ns of non-overlap, which settles each switched-capacitor CMFB. Afterwards each source gets the dc
* level of the transfer phase p2 for .op, .dc and .ac. The sources have no dc value before then,
* because ngspice would take it for the transient's own operating point.
.param tclk=7.8125u tedge=5n tgap=50n rsource=1k trel=12u
vp1 p1source 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vp1b p1bsource 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vp2 p2source 0 pulse(0 {vdd} {tclk/2+tgap} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vp2b p2bsource 0 pulse({vdd} 0 {tclk/2+tgap} {tedge} {tedge} {tclk/2-tgap-2*tedge} {tclk})
vrst rstsource 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstbsource 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rp1 p1source p1 {rsource}
rp1b p1bsource p1b {rsource}
rp2 p2source p2 {rsource}
rp2b p2bsource p2b {rsource}
rrst rstsource rst {rsource}
rrstb rstbsource rstb {rsource}

* integrator 1
* each loop is probed by a series voltage source and a shunt current source (Tian's method), one run each
xota1 vdd 0 g1p g1n o1p o1n cm1 vbp vbpc vbnc vbn aalf_ota_wrapper
vprobe1p g1p s1p dc 0 ac 0
vprobe1n g1n s1n dc 0 ac 0
iprobe1p 0 s1p dc 0 ac 0
iprobe1n 0 s1n dc 0 ac 0
xca1p o1p s1n cap_cmim w=11.5u l=11.5u m=115
xca1n o1n s1p cap_cmim w=11.5u l=11.5u m=115
xsum1p s1p vdd a1p 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsum1n s1n vdd a1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs1p a1p 0 cap_cmim w=11.5u l=11.5u m=2
xcs1n a1n 0 cap_cmim w=11.5u l=11.5u m=2
xc21p o1p 0 cap_cmim w=11.5u l=11.5u
xc21n o1n 0 cap_cmim w=11.5u l=11.5u
xcmfb1 vdd 0 o1p o1n vcmo vbcm cmx1 p1 p1b p2 p2b rst rstb aalf_cmfb
vprobecm1 cm1 cmx1 dc 0 ac 0
iprobecm1 0 cmx1 dc 0 ac 0
* wire estimate
cw1p o1p 0 20f
cw1n o1n 0 20f
cws1p s1p 0 20f
cws1n s1n 0 20f

* integrator 2
xota2 vdd 0 g2p g2n o2p o2n cm2 vbp vbpc vbnc vbn aalf_ota_wrapper
vprobe2p g2p s2p dc 0 ac 0
vprobe2n g2n s2n dc 0 ac 0
iprobe2p 0 s2p dc 0 ac 0
iprobe2n 0 s2n dc 0 ac 0
xcb2p o2p s2n cap_cmim w=11.5u l=11.5u m=58
xcb2n o2n s2p cap_cmim w=11.5u l=11.5u m=58
xcq2p s2n vdd q2p 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcq2n s2p vdd q2n 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcqc2p q2p o2p cap_cmim w=11.5u l=11.5u
xcqc2n q2n o2n cap_cmim w=11.5u l=11.5u
xsum2p s2p vdd a2p 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsum2n s2n vdd a2n 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc22p a2p 0 cap_cmim w=11.5u l=11.5u
xc22n a2n 0 cap_cmim w=11.5u l=11.5u
cadc2p o2p 0 1p
cadc2n o2n 0 1p
xcfb2p o2p 0 cap_cmim w=11.5u l=11.5u
xcfb2n o2n 0 cap_cmim w=11.5u l=11.5u
xcmfb2 vdd 0 o2p o2n vcmo vbcm cmx2 p1 p1b p2 p2b rst rstb aalf_cmfb
vprobecm2 cm2 cmx2 dc 0 ac 0
iprobecm2 0 cmx2 dc 0 ac 0
* wire estimate
cw2p o2p 0 20f
cw2n o2n 0 20f
cws2p s2p 0 20f
cws2n s2n 0 20f

* summing-node reset, as in the arrays
xreset1p s1p rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset1n s1n rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset2p s2p rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset2n s2n rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* operating point
* In the circuit the summing nodes and the sense capacitors hold their DC levels by charge alone.
* 1 TH inductors give .op, .dc and .ac a DC path that leakage cannot move (gate and junction leakage at
* 85 C lifts a resistor-fed summing node by 0.25 V through 10 GOhm) and load nothing above 1 Hz.
* A transient must first set the rbreak resistors to 1e18 ohm: an inductor with no voltage across it
* takes the current tolerance as its voltage tolerance, and the clock edges then stop the time step.
* vdrive sources move each OTA's input for the swing sweep and are 0 V otherwise.
ldc1p s1p break1p 1e12
ldc1n s1n break1n 1e12
ldc2p s2p break2p 1e12
ldc2n s2n break2n 1e12
rbreak1p break1p drive1p 1
rbreak1n break1n hold1n 1
rbreak2p break2p drive2p 1
rbreak2n break2n hold2n 1
vdrive1 drive1p hold1p dc 0
vdrive2 drive2p hold2p dc 0

* differential dc feedback
* The hold sources close each differential loop at DC through the breaks, with unity gain and the
* summing nodes' common mode at vcmi. Without them the loop is open at DC, and a mismatch offset times
* the open-loop gain rails the outputs. At 10 Hz a break carries about 1e-5 of its integrating
* capacitor's current, so the loop gain does not see them. The swing bench sets their gain to 0.
ehold1p hold1p vcmi o1n o1p 0.5
ehold1n hold1n vcmi o1p o1n 0.5
ehold2p hold2p vcmi o2n o2p 0.5
ehold2n hold2n vcmi o2p o2n 0.5

* common-mode dc feedback
* Each cmfb node is held through its break at vbcm plus an offset, and the ecmservo pair adds 10 times
* its output common mode's error from the clocked level. A servo carries under 1 % of the sense
* capacitors' current at 10 Hz and under 1e-4 at 100 Hz. The swing bench sets its gain to 0.
lcm1 cmx1 breakcm1 1e12
lcm2 cmx2 breakcm2 1e12
rbreakcm1 breakcm1 cmhold1 1
rbreakcm2 breakcm2 cmhold2 1
vcmhold1 cmhold1 servo1 dc 0
vcmhold2 cmhold2 servo2 dc 0
ecmservo1p servo1 servomid1 o1p cmtarget1 5
ecmservo1n servomid1 vbcm o1n cmtarget1 5
ecmservo2p servo2 servomid2 o2p cmtarget2 5
ecmservo2n servomid2 vbcm o2n cmtarget2 5
vcmtarget1 cmtarget1 0 dc {vdd/2}
vcmtarget2 cmtarget2 0 dc {vdd/2}

.control
set num_threads=1

* clocked CMFB
* 20 clocks after reset release. The output common mode and cmfb are averaged over the last clock.
option method=gear reltol=1e-4
foreach resistor rbreak1p rbreak1n rbreak2p rbreak2n rbreakcm1 rbreakcm2
  alter $resistor = 1e18
end

* The breaks are shrunk to 1 nH for the transient and restored afterwards. At 1 TH each left a node
* between two near-open branches, and the transient stopped with a too-small time step at some
* corners and supplies.
foreach inductor ldc1p ldc1n ldc2p ldc2n lcm1 lcm2
  alter $inductor = 1n
end
save v(cm1) v(cm2) v(vbcm) v(o1p) v(o1n) v(o2p) v(o2n) v(vcmo) v(vdd)
tran 50n 172u
delete all
let outcm1 = (v(o1p) + v(o1n))/2
let outcm2 = (v(o2p) + v(o2n))/2
meas tran settledcm1 avg outcm1 from=164.0625u to=171.875u
meas tran settledcm2 avg outcm2 from=164.0625u to=171.875u
meas tran earliercm1 avg outcm1 from=148.4375u to=156.25u
meas tran earliercm2 avg outcm2 from=148.4375u to=156.25u
meas tran clockedcmfb1 avg v(cm1) from=164.0625u to=171.875u
meas tran clockedcmfb2 avg v(cm2) from=164.0625u to=171.875u
meas tran settledcmo avg v(vcmo) from=164.0625u to=171.875u
meas tran settledbcm avg v(vbcm) from=164.0625u to=171.875u
set tranplot = $curplot

* transfer phase p2 for the analyses that follow
let supply = v(vdd)[0]
alter vp1 dc = 0
alter vp1b dc = supply
alter vp2 dc = supply
alter vp2b dc = 0
alter vrst dc = 0
alter vrstb dc = supply
foreach resistor rbreak1p rbreak1n rbreak2p rbreak2n rbreakcm1 rbreakcm2
  alter $resistor = 1
end
foreach inductor ldc1p ldc1n ldc2p ldc2n lcm1 lcm2
  alter $inductor = 1e12
end

* clocked common mode, which each bench's dc holds must reproduce
setplot const
let target1 = {$tranplot}.settledcm1
let target2 = {$tranplot}.settledcm2
let offset1 = {$tranplot}.clockedcmfb1 - {$tranplot}.settledbcm
let offset2 = {$tranplot}.clockedcmfb2 - {$tranplot}.settledbcm
let ota1_out_cm_mv = (target1 - {$tranplot}.settledcmo)*1e3
let ota2_out_cm_mv = (target2 - {$tranplot}.settledcmo)*1e3
let ota1_cm_drift_uv = (target1 - {$tranplot}.earliercm1)*1e6
let ota2_cm_drift_uv = (target2 - {$tranplot}.earliercm2)*1e6
echo "ota1_out_cm_mv = $&ota1_out_cm_mv"
echo "ota2_out_cm_mv = $&ota2_out_cm_mv"
echo "ota1_cm_drift_uv = $&ota1_cm_drift_uv"
echo "ota2_cm_drift_uv = $&ota2_cm_drift_uv"
.endc
