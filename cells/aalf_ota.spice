.subckt aalf_ota vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn boostp casgatep boostn casgaten

* tail and input pair
* fingers of 4u/2u match the bias replica at 0.25 uA each. The pair takes 6 uA against 2 uA in each
* cascode branch, because its gm sets how far each output can rise at 1.08 V, fast and hot, before the
* side's gain falls to 60 dB.
xtail tail vbp vdd vdd sg13_lv_pmos w=96u l=2u ng=24 as=16.3p ad=16.3p ps=129u pd=129u
* 80 um2 each for low 1/f noise and offset, weak inversion for gm/I
xinp foldn inp tail tail sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=6.8p ps=43.4u pd=43.4u
xinn foldp inn tail tail sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=6.8p ps=43.4u pd=43.4u

* folding sinks
* long fingers in moderate inversion keep their gm, and so their 1/f noise at the input, low.
* 20 replica fingers of 1u/7u, half the tail current plus a cascode branch
xfoldp foldp vbn vss vss sg13_lv_nmos w=20u l=7u ng=20 as=3.4p ad=3.4p ps=27.6u pd=27.6u
xfoldn foldn vbn vss vss sg13_lv_nmos w=20u l=7u ng=20 as=3.4p ad=3.4p ps=27.6u pd=27.6u

* cascodes
* the nmos cascodes are gain-boosted because sg13_lv_nmos gives gm/gds of only about 30.
* The pmos cascodes are 2 um long for their gm/gds near the upward edge of the output range.
xcasnp outp casgatep foldp vss sg13_lv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=26.7u pd=26.7u
xcasnn outn casgaten foldn vss sg13_lv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=26.7u pd=26.7u
xcaspp outp vbpc topp vdd sg13_lv_pmos w=16u l=2u ng=8 as=2.72p ad=2.72p ps=26.7u pd=26.7u
xcaspn outn vbpc topn vdd sg13_lv_pmos w=16u l=2u ng=8 as=2.72p ad=2.72p ps=26.7u pd=26.7u

* common-mode control sources
* W/L of 32 keeps them in weak inversion even at slow and cold with low rhigh, where they carry 1.9 uA.
* There vdss sits near 4.3 kT/q and the vbpc level, also proportional to kT/q, keeps 50 mV above it.
* 128 um2 holds their 1/f noise down.
xtopp topp cmfb vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=10.9p ad=10.9p ps=85.4u pd=85.4u
xtopn topn cmfb vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=10.9p ad=10.9p ps=85.4u pd=85.4u

* boost amplifiers
* each holds its folding node at vbnc, the drain voltage of the bias replica. The input pair's bulk is
* at vdd, so its body effect lifts the amplifier's output range above the cascode gate it drives.
xauxtailp auxtailp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xauxinp boostp foldp auxtailp vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxrefp auxmirp vbnc auxtailp vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxdiop auxmirp auxmirp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxloadp boostp auxmirp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xauxtailn auxtailn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xauxinn boostn foldn auxtailn vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxrefn auxmirn vbnc auxtailn vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxdion auxmirn auxmirn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xauxloadn boostn auxmirn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
