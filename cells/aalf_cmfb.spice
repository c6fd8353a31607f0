.subckt aalf_cmfb vdd vss outp outn vcmo vbcm cmfb p1 p1b p2 p2b rst rstb

* sense capacitors
xsensep outp cmfb cap_cmim w=11.5u l=11.5u
xsensen outn cmfb cap_cmim w=11.5u l=11.5u

* refresh capacitors
xrefreshp refop refcp cap_cmim w=11.5u l=11.5u
xrefreshn refon refcn cap_cmim w=11.5u l=11.5u

* on p1 the refresh capacitors join the sense capacitors
* gates sized for 100 kOhm at mid-rail at 1.08 V, slow and cold
xsp1opn outp p1 refop vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp1opp outp p1b refop vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp1onn outn p1 refon vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp1onp outn p1b refon vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp1cpn cmfb p1 refcp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp1cpp cmfb p1b refcp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp1cnn cmfb p1 refcn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp1cnp cmfb p1b refcn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* on p2 they are charged to vcmo - vbcm
xsp2opn vcmo p2 refop vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2opp vcmo p2b refop vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp2onn vcmo p2 refon vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2onp vcmo p2b refon vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp2cpn vbcm p2 refcp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2cpp vbcm p2b refcp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp2cnn vbcm p2 refcn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2cnp vbcm p2b refcn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset
* the refresh capacitors are held at their refresh levels too, whatever the phases do
xsrorn vcmo rst refop vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsrorp vcmo rstb refop vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsronn vcmo rst refon vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsronp vcmo rstb refon vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrcpn vbcm rst refcp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsrcpp vbcm rstb refcp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrcnn vbcm rst refcn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsrcnp vbcm rstb refcn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsroutpn vreset rst outp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsroutpp vreset rstb outp vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsroutnn vreset rst outn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsroutnp vreset rstb outn vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrcmfbn vbcm rst cmfb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsrcmfbp vbcm rstb cmfb vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output level in reset
* with cmfb at vbcm the amplifier pushes up to 0.24 uA into its outputs (ff_hot), which this 40 kOhm
* divider takes instead of the vcmo ladder. It draws about 15 uA, in reset only.
xsrdivp divtop rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdivtop divtop vreset vss rhigh w=0.5u l=25u
xrdivbottom vreset divbottom vss rhigh w=0.5u l=25u
xsrdivn divbottom rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on-resistances within 0.1 kOhm of each other

.ends
