.subckt aalf_ota vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn

* tail and input pair
* tail fingers match the bias replica (1u/2u at 0.25 uA each)
xtail tail vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=16 as=2.72p ad=2.72p ps=37.4u pd=37.4u
* 80 um2 each for low 1/f noise and offset, weak inversion for gm/I
xinp foldn inp tail tail sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xinn foldp inn tail tail sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=6.8p ps=43.4u pd=43.4u

* folding sinks
* long fingers in moderate inversion keep their gm, and so their 1/f noise at the input, low.
* 16 replica fingers of 1u/7u
xfoldp foldp vbn vss vss sg13_lv_nmos w=16u l=7u ng=16 as=2.72p ad=2.72p ps=22.1u pd=22.1u
xfoldn foldn vbn vss vss sg13_lv_nmos w=16u l=7u ng=16 as=2.72p ad=2.72p ps=22.1u pd=22.1u

* cascodes
* the nmos cascodes are gain-boosted because sg13_lv_nmos gives gm/gds of only about 30
xcasnp outp boostp foldp vss sg13_lv_nmos w=8u l=1u ng=8 as=1.36p ad=1.36p ps=18.7u pd=18.7u
xcasnn outn boostn foldn vss sg13_lv_nmos w=8u l=1u ng=8 as=1.36p ad=1.36p ps=18.7u pd=18.7u
xcaspp outp vbpc topp vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.36p ad=1.36p ps=18.7u pd=18.7u
xcaspn outn vbpc topn vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.36p ad=1.36p ps=18.7u pd=18.7u

* common-mode control sources
* W/L of 2 lowers their gm for 1/f noise, and 32 um2 keeps the gate load on the sense capacitors moderate.
* A longer L leaves them in triode at ff_hot, where vbpc gives them only 0.25 V.
xtopp topp cmfb vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.36p ad=1.36p ps=11.4u pd=11.4u
xtopn topn cmfb vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.36p ad=1.36p ps=11.4u pd=11.4u

* boost amplifiers
* each holds its folding node at vbnc, the drain voltage of the bias replica
xauxtailp auxtailp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxinp boostp foldp auxtailp auxtailp sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxrefp auxmirp vbnc auxtailp auxtailp sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxdiop auxmirp auxmirp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxloadp boostp auxmirp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xauxtailn auxtailn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxinn boostn foldn auxtailn auxtailn sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxrefn auxmirn vbnc auxtailn auxtailn sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxdion auxmirn auxmirn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxloadn boostn auxmirn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
