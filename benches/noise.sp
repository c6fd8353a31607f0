AALF noise of both OTAs and of the prefilter for the noise estimate

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_ota_wrapper.spice
.include $ROOT/cells/aalf_cmfb.spice
.include $ROOT/cells/aalf_prefilter.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* every cmfb is in its p2 state, so its switches add nothing to the differential output noise.
* A noiseless 1 TH inductor holds each cmfb node at the level of the refreshed sense capacitors, as in
* the stability bench, and each closed-loop summing node at vcmi, so no resistor adds noise.

* OTA1 input noise with its integrator loads
* vnoise1 sits in series with one gate, so the noise referred to it is the OTA's differential input noise.
* The inputs see no source impedance, because the gate current noise of the pair is referred to the
* filter input through 1/(fs Cin), about 39 MOhm, and would read many times too high here.
xota1 vdd 0 g1p s1n o1p o1n cm1 vbp vbpc vbnc vbn aalf_ota_wrapper
vnoise1 g1p s1p dc 0 ac 1
xca1p o1p s1n cap_cmim w=11.5u l=11.5u m=115
xca1n o1n s1p cap_cmim w=11.5u l=11.5u m=115
xcs1p s1p 0 cap_cmim w=11.5u l=11.5u m=2
xcs1n s1n 0 cap_cmim w=11.5u l=11.5u m=2
xc21p o1p 0 cap_cmim w=11.5u l=11.5u
xc21n o1n 0 cap_cmim w=11.5u l=11.5u
xcmfb1 vdd 0 o1p o1n vcmo vbcm cm1 0 vdd vdd 0 0 vdd aalf_cmfb
cw1p o1p 0 20f
cw1n o1n 0 20f
cws1p s1p 0 20f
cws1n s1n 0 20f
vtie1p s1p vcmi 0
vtie1n s1n vcmi 0
lcm1 cm1 cmhold1 1e12
bcmhold1 cmhold1 0 v = v(vbcm) + 0.5*(v(o1p) + v(o1n)) - v(vcmo)

* OTA2 input noise with its integrator loads
xota2 vdd 0 g2p s2n o2p o2n cm2 vbp vbpc vbnc vbn aalf_ota_wrapper
vnoise2 g2p s2p dc 0 ac 1
xcb2p o2p s2n cap_cmim w=11.5u l=11.5u m=58
xcb2n o2n s2p cap_cmim w=11.5u l=11.5u m=58
xcq2p o2p s2n cap_cmim w=11.5u l=11.5u
xcq2n o2n s2p cap_cmim w=11.5u l=11.5u
xc22p s2p 0 cap_cmim w=11.5u l=11.5u
xc22n s2n 0 cap_cmim w=11.5u l=11.5u
cadc2p o2p 0 1p
cadc2n o2n 0 1p
xcmfb2 vdd 0 o2p o2n vcmo vbcm cm2 0 vdd vdd 0 0 vdd aalf_cmfb
cw2p o2p 0 20f
cw2n o2n 0 20f
cws2p s2p 0 20f
cws2n s2n 0 20f
vtie2p s2p vcmi 0
vtie2n s2n vcmi 0
lcm2 cm2 cmhold2 1e12
bcmhold2 cmhold2 0 v = v(vbcm) + 0.5*(v(o2p) + v(o2n)) - v(vcmo)

* OTA1 closed loop in its transfer phase
* cin and cfb from the summing node to their shorted plates, c2 from v1 to integrator 2's summing node
xota3 vdd 0 g3p s3n o3p o3n cm3 vbp vbpc vbnc vbn aalf_ota_wrapper
vnoise3 g3p s3p dc 0 ac 1
xca3p o3p s3n cap_cmim w=11.5u l=11.5u m=115
xca3n o3n s3p cap_cmim w=11.5u l=11.5u m=115
xcs3p s3p 0 cap_cmim w=11.5u l=11.5u m=2
xcs3n s3n 0 cap_cmim w=11.5u l=11.5u m=2
xc23p o3p 0 cap_cmim w=11.5u l=11.5u
xc23n o3n 0 cap_cmim w=11.5u l=11.5u
xcmfb3 vdd 0 o3p o3n vcmo vbcm cm3 0 vdd vdd 0 0 vdd aalf_cmfb
cw3p o3p 0 20f
cw3n o3n 0 20f
cws3p s3p 0 20f
cws3n s3n 0 20f
ldc3p s3p vcmi 1e12
ldc3n s3n vcmi 1e12
lcm3 cm3 cmhold3 1e12
bcmhold3 cmhold3 0 v = v(vbcm) + 0.5*(v(o3p) + v(o3n)) - v(vcmo)

* OTA2 closed loop in its transfer phase
* cb and cq in feedback, c2 from the summing node to v1
xota4 vdd 0 g4p s4n o4p o4n cm4 vbp vbpc vbnc vbn aalf_ota_wrapper
vnoise4 g4p s4p dc 0 ac 1
xcb4p o4p s4n cap_cmim w=11.5u l=11.5u m=58
xcb4n o4n s4p cap_cmim w=11.5u l=11.5u m=58
xcq4p o4p s4n cap_cmim w=11.5u l=11.5u
xcq4n o4n s4p cap_cmim w=11.5u l=11.5u
xc24p s4p 0 cap_cmim w=11.5u l=11.5u
xc24n s4n 0 cap_cmim w=11.5u l=11.5u
cadc4p o4p 0 1p
cadc4n o4n 0 1p
xcmfb4 vdd 0 o4p o4n vcmo vbcm cm4 0 vdd vdd 0 0 vdd aalf_cmfb
cw4p o4p 0 20f
cw4n o4n 0 20f
cws4p s4p 0 20f
cws4n s4n 0 20f
ldc4p s4p vcmi 1e12
ldc4n s4n vcmi 1e12
lcm4 cm4 cmhold4 1e12
bcmhold4 cmhold4 0 v = v(vbcm) + 0.5*(v(o4p) + v(o4n)) - v(vcmo)

* OTA2 closed loop in its hold phase, while cfb samples the output
* cb alone in feedback, cfb on the output
xota5 vdd 0 g5p s5n o5p o5n cm5 vbp vbpc vbnc vbn aalf_ota_wrapper
vnoise5 g5p s5p dc 0 ac 1
xcb5p o5p s5n cap_cmim w=11.5u l=11.5u m=58
xcb5n o5n s5p cap_cmim w=11.5u l=11.5u m=58
xcfb5p o5p 0 cap_cmim w=11.5u l=11.5u
xcfb5n o5n 0 cap_cmim w=11.5u l=11.5u
cadc5p o5p 0 1p
cadc5n o5n 0 1p
xcmfb5 vdd 0 o5p o5n vcmo vbcm cm5 0 vdd vdd 0 0 vdd aalf_cmfb
cw5p o5p 0 20f
cw5n o5n 0 20f
cws5p s5p 0 20f
cws5n s5n 0 20f
ldc5p s5p vcmi 1e12
ldc5n s5n vcmi 1e12
lcm5 cm5 cmhold5 1e12
bcmhold5 cmhold5 0 v = v(vbcm) + 0.5*(v(o5p) + v(o5n)) - v(vcmo)

* prefilter with its sampling capacitors
vcm vcm 0 {vdd/2}
vsignal vinp vcm dc 0 ac 1
xprefilter vinp vcm vfp vfn 0 aalf_prefilter
xcinp vfp vcmi cap_cmim w=11.5u l=11.5u
xcinn vfn vcmi cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the spectra of the k-th .noise land in the plot noise(2k-1), its totals in noise(2k)
noise v(o1p, o1n) vnoise1 dec 20 0.1 1meg
setplot noise1
let ota_density = inoise_spectrum
wrdata ota_noise.dat ota_density

noise v(vfp, vfn) vsignal dec 20 0.1 1meg
setplot noise3
let prefilter_density = inoise_spectrum
wrdata prefilter_noise.dat prefilter_density

noise v(o2p, o2n) vnoise2 dec 20 0.1 1meg
setplot noise5
let ota2_density = inoise_spectrum
wrdata ota2_noise.dat ota2_density

* summing-node noise of each sampled configuration, up to where it has died away
noise v(s3p, s3n) vnoise3 dec 20 1k 1g
setplot noise7
let sum_density = onoise_spectrum
wrdata sum1_transfer.dat sum_density

noise v(s4p, s4n) vnoise4 dec 20 1k 1g
setplot noise9
let sum_density = onoise_spectrum
wrdata sum2_transfer.dat sum_density

noise v(s5p, s5n) vnoise5 dec 20 1k 1g
setplot noise11
let sum_density = onoise_spectrum
wrdata sum2_hold.dat sum_density
.endc

.end
