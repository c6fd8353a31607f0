.subckt aalf_bias vdd vss vbp vbpc vbnc vbn vbcm vcmo vcmi

* beta multiplier, 0.25 uA a branch
xrefp1 refn refp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefp2 refp refp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefn1 refn refn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* eight times the width of xrefn1, weak inversion
xrefn2 refp refn degen vss sg13_lv_nmos w=16u l=2u ng=8 as=2.72p ad=2.72p ps=20.1u pd=20.1u
xrdegen1 degen degen1 vss rhigh w=0.5u l=30u
xrdegen2 degen1 degen2 vss rhigh w=0.5u l=30u
xrdegen3 degen2 vss vss rhigh w=0.5u l=30u

* start-up
* xarm keeps kick high while the reference is off, so it restarts from any zero-current state, also with
* the supply already up. Once the reference runs, xclear holds kick at vss and only the arm's 50 nA flow.
* gate on vcmo from the ladder, which does not depend on the reference
xarm kick vcmo vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkick refp kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear kick refn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* folding sink replica
* diode-connected with no cascode, because a cascode here would need the sink's vgs to exceed vbnc by a
* saturation voltage and a margin, which it lacks at 1.08 V, fast and hot. The higher drain voltage
* scales every folding and tail current alike.
xsrcn vbn refp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfoldn vbn vbn vss vss sg13_lv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* folding drain level and replica cascode gate
* the reference current in nine degeneration units puts vbnc at 3 times the beta multiplier's
* delta Vgs, proportional to kT/q like the folding sinks' saturation voltage
xsrcnc ncasc refp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasnc ncasc ncasc vbnc vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnc1 vbnc nc1 vss rhigh w=0.5u l=30u
xrnc2 nc1 nc2 vss rhigh w=0.5u l=30u
xrnc3 nc2 nc3 vss rhigh w=0.5u l=30u
xrnc4 nc3 nc4 vss rhigh w=0.5u l=30u
xrnc5 nc4 nc5 vss rhigh w=0.5u l=30u
xrnc6 nc5 nc6 vss rhigh w=0.5u l=30u
xrnc7 nc6 nc7 vss rhigh w=0.5u l=30u
xrnc8 nc7 nc8 vss rhigh w=0.5u l=30u
xrnc9 nc8 vss vss rhigh w=0.5u l=30u

* tail replica
xsinkp vbp ncasc sinkp vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsinkpf sinkp vbn vss vss sg13_lv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode source replica, its gate is the nominal cmfb level
* diode-connected for the same reason as the folding sink replica, at the top sources' current density
xsinkcm vbcm ncasc sinkcm vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsinkcmf sinkcm vbn vss vss sg13_lv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtopcm vbcm vbcm vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* pmos cascode gate
* eight units above a replica of the pmos cascode at its current density put the top sources' drains
* 50 mV above their saturation voltage at slow and cold, the tightest corner
xsinkpcf vbpc vbn vss vss sg13_lv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcaspc vbpc vbpc pcmid vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpc1 vdd pc1 vss rhigh w=0.5u l=30u
xrpc2 pc1 pc2 vss rhigh w=0.5u l=30u
xrpc3 pc2 pc3 vss rhigh w=0.5u l=30u
xrpc4 pc3 pc4 vss rhigh w=0.5u l=30u
xrpc5 pc4 pc5 vss rhigh w=0.5u l=30u
xrpc6 pc5 pc6 vss rhigh w=0.5u l=30u
xrpc7 pc6 pc7 vss rhigh w=0.5u l=30u
xrpc8 pc7 pcmid vss rhigh w=0.5u l=30u

* common-mode ladder
* sixteen equal segments so that the ratios do not depend on the sheet resistance
xlad1 vdd t1 vss rhigh w=0.5u l=40u
xlad2 t1 t2 vss rhigh w=0.5u l=40u
xlad3 t2 t3 vss rhigh w=0.5u l=40u
xlad4 t3 t4 vss rhigh w=0.5u l=40u
xlad5 t4 t5 vss rhigh w=0.5u l=40u
xlad6 t5 t6 vss rhigh w=0.5u l=40u
xlad7 t6 t7 vss rhigh w=0.5u l=40u
xlad8 t7 vcmo vss rhigh w=0.5u l=40u
xlad9 vcmo t9 vss rhigh w=0.5u l=40u
xlad10 t9 t10 vss rhigh w=0.5u l=40u
xlad11 t10 t11 vss rhigh w=0.5u l=40u
xlad12 t11 vcmi vss rhigh w=0.5u l=40u
xlad13 vcmi t13 vss rhigh w=0.5u l=40u
xlad14 t13 t14 vss rhigh w=0.5u l=40u
xlad15 t14 t15 vss rhigh w=0.5u l=40u
xlad16 t15 vss vss rhigh w=0.5u l=40u

* reference decoupling
* switched capacitors draw charge from these every clock
xdeccmo vcmo vss cap_cmim w=11.5u l=11.5u m=10
xdeccmi vcmi vss cap_cmim w=11.5u l=11.5u m=10
xdecbcm vbcm vss cap_cmim w=11.5u l=11.5u m=10

.ends
