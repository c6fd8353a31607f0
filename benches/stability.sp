AALF loop gain and phase margin of both OTAs and their boost loops with their integrator loads

.include $ROOT/benches/ota_loads.spice
.include $ROOT/benches/ota_dc_loops.spice

* boost loop probes
* each boost loop is broken at its amplifier's output by the OTA's own zero-volt source, with a shunt
* current source beside it on the amplifier's side
iboost1p 0 xota1.boostp dc 0 ac 0
iboost1n 0 xota1.boostn dc 0 ac 0
iboost2p 0 xota2.boostp dc 0 ac 0
iboost2n 0 xota2.boostn dc 0 ac 0

.control
* loops 1 and 2 are differential, 3 and 4 the common-mode loops of OTA1 and OTA2, 5 to 8 the boost
* loops of OTA1 (p, n) and OTA2 (p, n). The operating point is the clocked CMFB's, set above.
* The low-frequency loop gain is read at 100 Hz, because below that the input pair's gate leakage
* loads the summing nodes at 85 C.
set wr_singlescale
set wr_vecnames
foreach loop 1 2 3 4 5 6 7 8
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
  if $loop = 5
    alter @v.xota1.vboostp[acmag] = 1
  end
  if $loop = 6
    alter @v.xota1.vboostn[acmag] = 1
  end
  if $loop = 7
    alter @v.xota2.vboostp[acmag] = 1
  end
  if $loop = 8
    alter @v.xota2.vboostn[acmag] = 1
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
  alter @v.xota1.vboostp[acmag] = 0
  alter @v.xota1.vboostn[acmag] = 0
  alter @v.xota2.vboostp[acmag] = 0
  alter @v.xota2.vboostn[acmag] = 0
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
  if $loop = 5
    alter @iboost1p[acmag] = 1
  end
  if $loop = 6
    alter @iboost1n[acmag] = 1
  end
  if $loop = 7
    alter @iboost2p[acmag] = 1
  end
  if $loop = 8
    alter @iboost2n[acmag] = 1
  end
  ac dec 40 10 1g
  alter @iprobe1p[acmag] = 0
  alter @iprobe1n[acmag] = 0
  alter @iprobe2p[acmag] = 0
  alter @iprobe2n[acmag] = 0
  alter @iprobecm1[acmag] = 0
  alter @iprobecm2[acmag] = 0
  alter @iboost1p[acmag] = 0
  alter @iboost1n[acmag] = 0
  alter @iboost2p[acmag] = 0
  alter @iboost2n[acmag] = 0

  * The differential loops are read from the difference of both sides. With mismatch the injection
  * also moves the common mode, and at low frequency the common-mode loop holds that back far less
  * than the differential loop holds its own part, so one side alone mostly reads the common mode.
  if $loop = 1
    let vx = ({$vplot}.v(s1p) - {$vplot}.v(s1n))/2
    let vy = ({$vplot}.v(g1p) - {$vplot}.v(g1n))/2
    let jy = -(i(vprobe1p) - i(vprobe1n))/2
    set file = loop1.dat
  end
  if $loop = 2
    let vx = ({$vplot}.v(s2p) - {$vplot}.v(s2n))/2
    let vy = ({$vplot}.v(g2p) - {$vplot}.v(g2n))/2
    let jy = -(i(vprobe2p) - i(vprobe2n))/2
    set file = loop2.dat
  end
  if $loop = 3
    let vx = {$vplot}.v(cmx1)
    let vy = {$vplot}.v(cm1)
    let jy = -i(vprobecm1)
    set file = loop3.dat
  end
  if $loop = 4
    let vx = {$vplot}.v(cmx2)
    let vy = {$vplot}.v(cm2)
    let jy = -i(vprobecm2)
    set file = loop4.dat
  end
  if $loop = 5
    let vx = {$vplot}.v(xota1.boostp)
    let vy = {$vplot}.v(xota1.casgatep)
    let jy = -i(v.xota1.vboostp)
    set file = boost1p.dat
  end
  if $loop = 6
    let vx = {$vplot}.v(xota1.boostn)
    let vy = {$vplot}.v(xota1.casgaten)
    let jy = -i(v.xota1.vboostn)
    set file = boost1n.dat
  end
  if $loop = 7
    let vx = {$vplot}.v(xota2.boostp)
    let vy = {$vplot}.v(xota2.casgatep)
    let jy = -i(v.xota2.vboostp)
    set file = boost2p.dat
  end
  if $loop = 8
    let vx = {$vplot}.v(xota2.boostn)
    let vy = {$vplot}.v(xota2.casgaten)
    let jy = -i(v.xota2.vboostn)
    set file = boost2n.dat
  end
  let tv = -vx/vy
  let ti = (1 - jy)/jy
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  * phase margin, crossing and low-frequency gain are read by measure.loop and measure.boost
  let t_re = real(loopgain)
  let t_im = imag(loopgain)
  wrdata $file t_re t_im
end
.endc

.end
