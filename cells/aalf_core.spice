.subckt aalf_core vdd vss vinp vinn voutp voutn clk range_sel rst_n

* range divider and phases
xdiv clk rst_n range_sel clkf vdd vss aalf_divider
xphase clkf p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss aalf_phases

* analog reset
* rst_n reaches the switches through kit cells in transistors, not through the logic model
xrst rst rst_n vdd vss sg13g2_inv_2
xrstb rstb rst vdd vss sg13g2_inv_2

* bias and references
xbias vdd vss vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* anti-alias prefilter
xpre vinp vinn vfp vfn vss aalf_prefilter

* integrator 1, delaying
xarr1 vfp vfn voutp voutn sum1p sum1n v1p v1n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd vss aalf_int1_array
xota1 vdd vss sum1n sum1p v1p v1n cmfb1 vbp vbpc vbnc vbn aalf_ota_wrapper
xcm1 vdd vss v1p v1n vcmo vbcm cmfb1 p1 p1b p2 p2b rst rstb aalf_cmfb

* integrator 2, not delaying
xarr2 v1p v1n voutp voutn sum2p sum2n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd vss aalf_int2_array
xota2 vdd vss sum2n sum2p voutp voutn cmfb2 vbp vbpc vbnc vbn aalf_ota_wrapper
xcm2 vdd vss voutp voutn vcmo vbcm cmfb2 p1 p1b p2 p2b rst rstb aalf_cmfb

.ends aalf_core
