AALF settling of each OTA in its integrator's transfer phase

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/cells/aalf_cmfb.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* phases and reset
* reset until 1 us, p1 from 1.05 to 4.95 us, then a long p2 so that the final value is settled
vrst rstsource 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrstb rstbsource 0 pwl(0 0 1u 0 1.005u {vdd})
vp1 p1source 0 pwl(0 0 1.05u 0 1.055u {vdd} 4.945u {vdd} 4.95u 0)
vp1b p1bsource 0 pwl(0 {vdd} 1.05u {vdd} 1.055u 0 4.945u 0 4.95u {vdd})
vp2 p2source 0 pwl(0 {vdd} 1.0u {vdd} 1.005u 0 4.995u 0 5.0u {vdd})
vp2b p2bsource 0 pwl(0 0 1.0u 0 1.005u {vdd} 4.995u {vdd} 5.0u 0)
rrst rstsource rst 1k
rrstb rstbsource rstb 1k
rp1 p1source p1 1k
rp1b p1bsource p1b 1k
rp2 p2source p2 1k
rp2b p2bsource p2b 1k

* charge step
* 0.3 V differential on the input capacitors at the start of p2, through a switch-like 10 kOhm
vstepp stepsourcep vcmo pwl(0 0 5.0u 0 5.005u 0.15)
vstepn stepsourcen vcmo pwl(0 0 5.0u 0 5.005u -0.15)
rstepp stepsourcep stepp 10k
rstepn stepsourcen stepn 10k

* integrator 1
xota1 vdd 0 s1p s1n o1p o1n cm1 vbp vbpc vbnc vbn aalf_ota_wrapper
xca1p o1p s1n cap_cmim w=11.5u l=11.5u m=115
xca1n o1n s1p cap_cmim w=11.5u l=11.5u m=115
xcs1p stepp s1p cap_cmim w=11.5u l=11.5u m=2
xcs1n stepn s1n cap_cmim w=11.5u l=11.5u m=2
xreset1p s1p rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset1n s1n rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc21p o1p 0 cap_cmim w=11.5u l=11.5u
xc21n o1n 0 cap_cmim w=11.5u l=11.5u
xcmfb1 vdd 0 o1p o1n vcmo vbcm cm1 p1 p1b p2 p2b rst rstb aalf_cmfb
* wire estimate
cw1p o1p 0 20f
cw1n o1n 0 20f
cws1p s1p 0 20f
cws1n s1n 0 20f

* integrator 2
xota2 vdd 0 s2p s2n o2p o2n cm2 vbp vbpc vbnc vbn aalf_ota_wrapper
xcb2p o2p s2n cap_cmim w=11.5u l=11.5u m=59
xcb2n o2n s2p cap_cmim w=11.5u l=11.5u m=59
xc22p stepp s2p cap_cmim w=11.5u l=11.5u
xc22n stepn s2n cap_cmim w=11.5u l=11.5u
xreset2p s2p rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset2n s2n rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cadc2p o2p 0 1p
cadc2n o2n 0 1p
xcfb2p o2p 0 cap_cmim w=11.5u l=11.5u
xcfb2n o2n 0 cap_cmim w=11.5u l=11.5u
xcmfb2 vdd 0 o2p o2n vcmo vbcm cm2 p1 p1b p2 p2b rst rstb aalf_cmfb
* wire estimate
cw2p o2p 0 20f
cw2n o2n 0 20f
cws2p s2p 0 20f
cws2n s2n 0 20f

.control
set num_threads=1
* the 0.01% band of a 5 mV step is 0.5 uV, so the tolerances are far below the usual ones
option reltol=1e-5 vntol=1e-10 abstol=1e-15 method=gear
save v(o1p) v(o1n) v(o2p) v(o2n)
tran 1n 10u 0 4n

let vod1 = v(o1p) - v(o1n)
let vod2 = v(o2p) - v(o2n)
meas tran start1 avg vod1 from=4.8u to=4.95u
meas tran final1 avg vod1 from=9.8u to=10u
meas tran start2 avg vod2 from=4.8u to=4.95u
meas tran final2 avg vod2 from=9.8u to=10u
let error1 = abs(vod1 - final1)/abs(final1 - start1)
let error2 = abs(vod2 - final2)/abs(final2 - start2)
meas tran cross1 when error1=1e-4 cross=last
meas tran cross2 when error2=1e-4 cross=last
let ota1_settle_us = (cross1 - 5u)*1e6
let ota2_settle_us = (cross2 - 5u)*1e6
let ota1_step_mv = (final1 - start1)*1e3
let ota2_step_mv = (final2 - start2)*1e3
echo "ota1_settle_us = $&ota1_settle_us"
echo "ota2_settle_us = $&ota2_settle_us"
echo "ota1_step_mv = $&ota1_step_mv"
echo "ota2_step_mv = $&ota2_step_mv"
.endc

.end
