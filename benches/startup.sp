AALF bias start-up from a 100 us supply ramp and from the zero-current state on a steady supply

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/cells/aalf_core.spice
.include $ROOT/rtl/aalf_divider.spice

* supply ramp
* each bias has its own branch of the supply so that its current can be read alone
vramp vdd 0 pwl(0 0 100u {vdd})
vbiassupply vdd vddbias 0
xbias vddbias 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* steady supply
* bench switches hold this bias with no current in its reference (refp at vdd, refn at vss) through the
* operating point and release it between 20 and 21 us, with the supply already up
vsteady vdds 0 {vdd}
vrestartsupply vdds vddrestart 0
xrestart vddrestart 0 vbps vbpcs vbncs vbns vbcms vcmos vcmis aalf_bias
vhold holdsource 0 pwl(0 {vdd} 20u {vdd} 21u 0)
vholdb holdbsource 0 pwl(0 0 20u 0 21u {vdd})
rhold holdsource hold 10k
rholdb holdbsource holdb 10k
xholdp xrestart.refp holdb vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdn xrestart.refn hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steady supply, start-up disabled
* a third bias, held and released with the restart instance, whose kick node a bench switch ties to vss.
* xkick stays in place and off, so only leakage can take this one out of the zero-current state.
vwithoutsupply vdds vddwithout 0
xwithoutkick vddwithout 0 vbpw vbpcw vbncw vbnw vbcmw vcmow vcmiw aalf_bias
xholdpw xwithoutkick.refp holdb vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdnw xwithoutkick.refn hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdisable xwithoutkick.kick vdds 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xotaload5 vdds 0 vcmiw vcmiw outp5 outn5 vbcmw vbpw vbpcw vbncw vbnw aalf_ota_wrapper
xotaload6 vdds 0 vcmiw vcmiw outp6 outn6 vbcmw vbpw vbpcw vbncw vbnw aalf_ota_wrapper
.save v(xwithoutkick.degen) v(xwithoutkick.kick)

* With this instance in the deck the operating point at ss_cold failed at the default 100 iterations and
* fell back to a transient one, which left vcmo and vcmi of the filter 0.12 and 0.18 V high. 1000 served
* until the top sources grew, then ss at 1.32 V needed 5000.
.option itl1=5000

* loads
* the bias nodes feed two OTAs and two CMFBs in the filter, whose gates are their load
xotaload1 vdd 0 vcmi vcmi outp1 outn1 vbcm vbp vbpc vbnc vbn aalf_ota_wrapper
xotaload2 vdd 0 vcmi vcmi outp2 outn2 vbcm vbp vbpc vbnc vbn aalf_ota_wrapper
xotaload3 vdds 0 vcmis vcmis outp3 outn3 vbcms vbps vbpcs vbncs vbns aalf_ota_wrapper
xotaload4 vdds 0 vcmis vcmis outp4 outn4 vbcms vbps vbpcs vbncs vbns aalf_ota_wrapper

* whole filter on the steady supply, released from reset in a clock low phase at 41 us
.param trel=41.015625u
.csparam release={trel}
vfiltersupply vdds vddfilter 0
vclk clksrc 0 pulse(0 {vdd} 3.90625u 5n 5n 3.90125u 7.8125u)
rclk clksrc clk 1k
cclk clk 0 20f ; wire and pin estimate
vrstn rstsrc 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrstn rstsrc rst_n 1k
crstn rst_n 0 20f ; wire and pin estimate
vrange range_sel 0 0
vcm cmsrc 0 {vdd/2}
rinp cmsrc vinp 1k
rinn cmsrc vinn 1k
xfilter vddfilter 0 vinp vinn voutp voutn clk range_sel rst_n aalf_core
.nodeset v(xfilter.p1)=0 v(xfilter.p1e)=0 v(xfilter.p1b)={vdd} v(xfilter.p1eb)={vdd}
.nodeset v(xfilter.p2)={vdd} v(xfilter.p2e)={vdd} v(xfilter.p2b)=0 v(xfilter.p2eb)=0 v(xfilter.clkf)=0
.nodeset v(xfilter.vcmo)={vdd/2} v(xfilter.vcmi)={vdd/4}
cloadp voutp 0 1p
cloadn voutn 0 1p

* output common mode averaged over 20 us, which carries no dc current from the outputs
rcmp voutp cmsense 10meg
rcmn voutn cmsense 10meg
ccm cmsense 0 4p

.control
set num_threads=1
save v(xbias.degen) v(xrestart.degen) v(xrestart.kick) i(vbiassupply) i(vrestartsupply) v(cmsense) v(xfilter.vcmo) v(xfilter.vcmi) v(voutp) v(voutn) v(vdds)
* xtrtol is left at 1, because three bias restarts at once stopped with a too-small step at ff_hot at
* xtrtol 7
option method=gear reltol=1e-3 rshunt=1e13
* The operating point can fall back to a transient one, which at its default 10 us left vcmo and vcmi
* far from rest. 300 us of it settles them through the reset-switched capacitors.
optran 1 1 1 100n 300u 0
tran 0.2u 400u

* reference current
* the voltage on the degeneration resistor is the reference current times a fixed resistance
let iref = v(xbias.degen)
meas tran ifinal avg iref from=380u to=400u
let error = abs(iref - ifinal)/ifinal
meas tran settle when error=0.05 cross=last
meas tran idd avg i(vbiassupply) from=380u to=400u

* restart
let irestart = v(xrestart.degen)
meas tran irestartstart find irestart at=19u
meas tran irestartfinal avg irestart from=380u to=400u
let restarterror = abs(irestart - irestartfinal)/irestartfinal
meas tran restart when restarterror=0.05 cross=last
meas tran kickfinal avg v(xrestart.kick) from=380u to=400u

* restart without the start-up device
* The zero-current state is left only if the loop gain at low current exceeds one. The restart time is
* printed only once the current has reached 90 % of the restart instance's, or the meas would void the run.
let iwithout = v(xwithoutkick.degen)
meas tran iwithoutstart find iwithout at=19u
meas tran iwithoutfinal avg iwithout from=380u to=400u
meas tran kickwithout avg v(xwithoutkick.kick) from=380u to=400u
let restart_without_kick_from_pct = 100*iwithoutstart/irestartfinal
let restart_without_kick_ratio = iwithoutfinal/irestartfinal
let kick_without_mv = kickwithout*1e3
echo "restart_without_kick_from_pct = $&restart_without_kick_from_pct"
echo "restart_without_kick_ratio = $&restart_without_kick_ratio"
echo "kick_without_mv = $&kick_without_mv"
if restart_without_kick_ratio > 0.9
  let withouterror = abs(iwithout - iwithoutfinal)/iwithoutfinal
  meas tran restartwithout when withouterror=0.05 cross=last
  let restart_without_kick_us = (restartwithout - 20u)*1e6
  echo "restart_without_kick_us = $&restart_without_kick_us"
end

* output common mode after reset release
* reset holds it near vdd/2, so it settles to its own final offset, here to within 10 % of that step or
* 0.2 mV. A final offset under 0.25 mV counts as settled at release.
let cmdev = v(cmsense) - v(xfilter.vcmo)
meas tran cmfinal avg cmdev from=380u to=400u
let cmband = abs(cmfinal)/10
if cmband < 0.2m
  let cmband = 0.2m
end
let cmerror = abs(cmdev - cmfinal) - cmband
if abs(cmfinal) > 0.25m
  meas tran cmsettle when cmerror=0 cross=last
else
  let cmsettle = release
end

* references and outputs in the last 10 us of reset
let vcmo_error = v(xfilter.vcmo) - v(vdds)/2
let vcmi_error = v(xfilter.vcmi) - v(vdds)/4
let out_error = (v(voutp) + v(voutn))/2 - v(xfilter.vcmo)
meas tran vcmo_reset avg vcmo_error from=31u to=41u
meas tran vcmi_reset avg vcmi_error from=31u to=41u
meas tran out_reset avg out_error from=31u to=41u

let settle_us = settle*1e6
let idd_bias_ua = idd*1e6
let restart_us = (restart - 20u)*1e6
let restart_from_pct = 100*irestartstart/irestartfinal
let restart_ratio = irestartfinal/ifinal
let kick_mv = kickfinal*1e3
echo "settle_us = $&settle_us"
echo "idd_bias_ua = $&idd_bias_ua"
echo "restart_us = $&restart_us"
echo "restart_from_pct = $&restart_from_pct"
echo "restart_ratio = $&restart_ratio"
echo "kick_mv = $&kick_mv"
let cm_settle_us = (cmsettle - release)*1e6
let cm_offset_mv = cmfinal*1e3
echo "cm_settle_us = $&cm_settle_us"
echo "cm_offset_mv = $&cm_offset_mv"
let reset_vcmo_mv = vcmo_reset*1e3
let reset_vcmi_mv = vcmi_reset*1e3
let reset_out_mv = out_reset*1e3
echo "reset_vcmo_mv = $&reset_vcmo_mv"
echo "reset_vcmi_mv = $&reset_vcmi_mv"
echo "reset_out_mv = $&reset_out_mv"
.endc

.end
