AALF loop gain and phase margin of both OTAs with their integrator loads

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_cmfb.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* phase levels of the transfer phase p2
* p1, p2b and rst at vss, p1b, p2 and rstb at vdd

* integrator 1
* each loop is probed by a series voltage source and a shunt current source (Tian's method), one run each
xota1 vdd 0 g1p g1n o1p o1n cm1 vbp vbpc vbnc vbn aalf_ota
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
xcmfb1 vdd 0 o1p o1n vcmo vbcm cmx1 0 vdd vdd 0 0 vdd aalf_cmfb
vprobecm1 cm1 cmx1 dc 0 ac 0
iprobecm1 0 cmx1 dc 0 ac 0
* wire estimate
cw1p o1p 0 20f
cw1n o1n 0 20f
cws1p s1p 0 20f
cws1n s1n 0 20f

* integrator 2
xota2 vdd 0 g2p g2n o2p o2n cm2 vbp vbpc vbnc vbn aalf_ota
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
xcmfb2 vdd 0 o2p o2n vcmo vbcm cmx2 0 vdd vdd 0 0 vdd aalf_cmfb
vprobecm2 cm2 cmx2 dc 0 ac 0
iprobecm2 0 cmx2 dc 0 ac 0
* wire estimate
cw2p o2p 0 20f
cw2n o2n 0 20f
cws2p s2p 0 20f
cws2n s2n 0 20f

* operating point
* in the circuit the summing nodes and the sense capacitors hold their DC levels by charge alone.
* 1 TH inductors give the bench an operating point that leakage cannot move (gate and junction leakage
* at 85 C lifts a resistor-fed summing node by 0.25 V through 10 GOhm) and load nothing above 1 Hz.
* The cmfb paths end on the level that the refreshed sense capacitors hold (vbcm + vcm - vcmo).
* The low-frequency loop gain is read at 100 Hz, because below that the input pair's gate leakage
* loads the summing nodes at 85 C.
ldc1p s1p vcmi 1e12
ldc1n s1n vcmi 1e12
ldc2p s2p vcmi 1e12
ldc2n s2n vcmi 1e12
lcm1 cmx1 cmhold1 1e12
lcm2 cmx2 cmhold2 1e12
bcmhold1 cmhold1 0 v = v(vbcm) + 0.5*(v(o1p) + v(o1n)) - v(vcmo)
bcmhold2 cmhold2 0 v = v(vbcm) + 0.5*(v(o2p) + v(o2n)) - v(vcmo)

.control
set num_threads=1
set noaskquit

* loops 1 and 2 are differential, 3 and 4 the common-mode loops of OTA1 and OTA2
foreach loop 1 2 3 4
  * voltage injection
  if $loop = 1
    alter @vprobe1p[acmag] = 1
    alter @vprobe1n[acmag] = 1
    alter @vprobe1n[acphase] = 180
  end
  if $loop = 2
    alter @vprobe2p[acmag] = 1
    alter @vprobe2n[acmag] = 1
    alter @vprobe2n[acphase] = 180
  end
  if $loop = 3
    alter @vprobecm1[acmag] = 1
  end
  if $loop = 4
    alter @vprobecm2[acmag] = 1
  end
  ac dec 40 10 1g
  set vplot = $curplot

  * current injection
  alter @vprobe1p[acmag] = 0
  alter @vprobe1n[acmag] = 0
  alter @vprobe2p[acmag] = 0
  alter @vprobe2n[acmag] = 0
  alter @vprobecm1[acmag] = 0
  alter @vprobecm2[acmag] = 0
  if $loop = 1
    alter @iprobe1p[acmag] = 1
    alter @iprobe1n[acmag] = 1
    alter @iprobe1n[acphase] = 180
  end
  if $loop = 2
    alter @iprobe2p[acmag] = 1
    alter @iprobe2n[acmag] = 1
    alter @iprobe2n[acphase] = 180
  end
  if $loop = 3
    alter @iprobecm1[acmag] = 1
  end
  if $loop = 4
    alter @iprobecm2[acmag] = 1
  end
  ac dec 40 10 1g
  alter @iprobe1p[acmag] = 0
  alter @iprobe1n[acmag] = 0
  alter @iprobe2p[acmag] = 0
  alter @iprobe2n[acmag] = 0
  alter @iprobecm1[acmag] = 0
  alter @iprobecm2[acmag] = 0

  if $loop = 1
    let vx = {$vplot}.v(s1p)
    let vy = {$vplot}.v(g1p)
    let jy = -i(vprobe1p)
  end
  if $loop = 2
    let vx = {$vplot}.v(s2p)
    let vy = {$vplot}.v(g2p)
    let jy = -i(vprobe2p)
  end
  if $loop = 3
    let vx = {$vplot}.v(cmx1)
    let vy = {$vplot}.v(cm1)
    let jy = -i(vprobecm1)
  end
  if $loop = 4
    let vx = {$vplot}.v(cmx2)
    let vy = {$vplot}.v(cm2)
    let jy = -i(vprobecm2)
  end
  let tv = -vx/vy
  let ti = (1 - jy)/jy
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  * phase margin, crossing and low-frequency gain are read by measure.loop
  let t_re = real(loopgain)
  let t_im = imag(loopgain)
  set wr_singlescale
  set wr_vecnames
  wrdata loop{$loop}.dat t_re t_im
end
.endc

.end
