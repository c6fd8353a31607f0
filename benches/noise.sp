AALF input-referred noise of OTA1 and of the prefilter for the noise estimate

.include $ROOT/cells/aalf_bias.spice
.include $ROOT/cells/aalf_ota.spice
.include $ROOT/cells/aalf_cmfb.spice
.include $ROOT/cells/aalf_prefilter.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vbcm vcmo vcmi aalf_bias

* OTA1 with its integrator loads
* vnoise sits in series with one gate, so the noise referred to it is the OTA's differential input noise.
* The inputs see no source impedance, because the gate current noise of the pair is referred to the
* filter input through 1/(fs Cin), about 39 MOhm, and would read many times too high here.
xota1 vdd 0 g1p s1n o1p o1n cm1 vbp vbpc vbnc vbn aalf_ota
vnoise g1p s1p dc 0 ac 1
xca1p o1p s1n cap_cmim w=11.5u l=11.5u m=115
xca1n o1n s1p cap_cmim w=11.5u l=11.5u m=115
xcs1p s1p 0 cap_cmim w=11.5u l=11.5u m=2
xcs1n s1n 0 cap_cmim w=11.5u l=11.5u m=2
xc21p o1p 0 cap_cmim w=11.5u l=11.5u
xc21n o1n 0 cap_cmim w=11.5u l=11.5u
xcmfb1 vdd 0 o1p o1n vcmo vbcm cm1 0 vdd vdd 0 0 vdd aalf_cmfb
* wire estimate
cw1p o1p 0 20f
cw1n o1n 0 20f
cws1p s1p 0 20f
cws1n s1n 0 20f

* operating point
* the inputs sit at vcmi, and a noiseless 1 TH inductor holds cmfb at the level of the refreshed sense
* capacitors, as in the stability bench, so no resistor adds noise to the loop
vtie1p s1p vcmi 0
vtie1n s1n vcmi 0
lcm1 cm1 cmhold1 1e12
bcmhold1 cmhold1 0 v = v(vbcm) + 0.5*(v(o1p) + v(o1n)) - v(vcmo)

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

noise v(o1p, o1n) vnoise dec 20 0.1 1meg
setplot noise1
let ota_density = inoise_spectrum
wrdata ota_noise.dat ota_density

* the spectra of a second .noise land in noise3 and its totals in noise4
noise v(vfp, vfn) vsignal dec 20 0.1 1meg
setplot noise3
let prefilter_density = inoise_spectrum
wrdata prefilter_noise.dat prefilter_density
.endc

.end
