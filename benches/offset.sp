AALF output offset from the error charge of both integrators
* integrator 1 runs open loop with its input and v2 held at the common mode. Its output then moves by
* the same error charge every clock, and the closed loop would cancel that only with v2 = error / cfb.
* Integrator 2's error charge is balanced by v1 instead (v1 = v2 - error / c2), and reaches the output
* only through OTA1's finite gain, so it is read from w2 against v1 and referred to the output apart.
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/rtl/aalf_divider.spice

.param tclk=7.8125u tedge=5n rsource=1k trel=17.578125u
.param vcm={vdd/2}

vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk {rsource}
vrstn rstsrc 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rrstn rstsrc rst_n {rsource}
vrange range_sel 0 0

* input and v2 held at the common mode
vcm cmsrc 0 {vcm}
rinp cmsrc vinp {rsource}
rinn cmsrc vinn {rsource}
rv2p cmsrc v2p {rsource}
rv2n cmsrc v2n {rsource}
cv2p v2p 0 1p
cv2n v2n 0 1p

* the core's integrator 1 with its own loads
xdiv clk rst_n range_sel clkf vdd 0 aalf_divider
xphase clkf p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 aalf_phases
xrst rst rst_n vdd 0 sg13g2_inv_2
xrstb rstb rst vdd 0 sg13g2_inv_2
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias
xpre vinp vinn vfp vfn 0 aalf_prefilter
xarr1 vfp vfn v2p v2n sum1p sum1n v1p v1n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd 0 aalf_int1_array
xota1 vdd 0 sum1n sum1p v1p v1n cmfb1 vbp vbpc vbnc vbn aalf_ota_wrapper
xcm1 vdd 0 v1p v1n vcmo vbcm cmfb1 p1 p1b p2 p2b rst rstb aalf_cmfb

* integrator 2 as the load on v1, its output left free
xarr2 v1p v1n w2p w2n sum2p sum2n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd 0 aalf_int2_array
xota2 vdd 0 sum2n sum2p w2p w2n cmfb2 vbp vbpc vbnc vbn aalf_ota_wrapper
xcm2 vdd 0 w2p w2n vcmo vbcm cmfb2 p1 p1b p2 p2b rst rstb aalf_cmfb

* gear at reltol 1e-4 with 1e13 ohm shunts; xtrtol 7 and chgtol 1e-13 cut the iterations to a third
* and moved two mismatch samples' offsets by 7 and 0.3 uV
.option method=gear reltol=1e-4 chgtol=1e-13 rshunt=1e13
.save v(v1p) v(v1n) v(w2p) v(w2n) v(p1)

.control
set num_threads=1
set xtrtol=7
tran 0.5u 220u

* an aborted transient must leave no record behind
let tend = time[length(time) - 1]
if tend < 219u
  echo "error: the transient stopped at $&tend s"
else
  let v1 = v(v1p) - v(v1n)
  let w2 = v(w2p) - v(w2n)
  let p1 = v(p1)
  set wr_singlescale
  set wr_vecnames
  wrdata offset.dat v1 w2 p1
end
.endc
.end
