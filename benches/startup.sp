AALF bias start-up from a 100 us supply ramp and from the zero-current state on a steady supply

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice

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

* loads
* the bias nodes feed two OTAs and two CMFBs in the filter, whose gates are their load
xotaload1 vdd 0 vcmi vcmi outp1 outn1 vbcm vbp vbpc vbnc vbn aalf_ota
xotaload2 vdd 0 vcmi vcmi outp2 outn2 vbcm vbp vbpc vbnc vbn aalf_ota
xotaload3 vdds 0 vcmis vcmis outp3 outn3 vbcms vbps vbpcs vbncs vbns aalf_ota
xotaload4 vdds 0 vcmis vcmis outp4 outn4 vbcms vbps vbpcs vbncs vbns aalf_ota

.control
set num_threads=1
option method=gear
save v(xbias.degen) v(xrestart.degen) v(xrestart.kick) i(vbiassupply) i(vrestartsupply)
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
.endc

.end
