.subckt aalf_int2_array v1p v1n v2p v2n sump sumn vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd vss

* unit capacitors, 200 fF each
* c2 = cq keeps v1 equal to v2 at dc, cb = 58 units gives q = 0.707 with ca = 115
* top plates face the summing side, bottom plates the driven side
xc2p bp a2p cap_cmim w=11.5u l=11.5u
xc2n bn a2n cap_cmim w=11.5u l=11.5u
xcqp bp aqp cap_cmim w=11.5u l=11.5u
xcqn bn aqn cap_cmim w=11.5u l=11.5u
xcbp sump v2p cap_cmim w=11.5u l=11.5u m=58
xcbn sumn v2n cap_cmim w=11.5u l=11.5u m=58

* c2 on v1 during p2, cross-coupled, not delayed
* sized for under 100 kohm at mid-rail with 1.08 V, ss, -20 C
xs2pn a2p p2 v1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2pp a2p p2b v1n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2nn a2n p2 v1p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2np a2n p2b v1p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cq on its own output during p2, the damping
xsqpn aqp p2 v2p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsqpp aqp p2b v2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsqnn aqn p2 v2n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsqnp aqn p2b v2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* signal plates to vcmo on p1
* this moves the common-mode charge that anchors the summing nodes at vcmi
xr2pn a2p p1 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2pp a2p p1b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2nn a2n p1 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2np a2n p1b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrqpn aqp p1 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrqpp aqp p1b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrqnn aqn p1 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrqnp aqn p1b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ota-side plates, nmos only at vcmi
* early phases open these first, so their charge injection does not depend on the signal
xbp1 bp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 bn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 bp p2e sump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bn p2e sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* summing-node reset
* no switch across cb, because its leakage would be integrated
xrstp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cwsp sump vss 10f
cwsn sumn vss 10f
cwbp bp vss 5f
cwbn bn vss 5f
cwa2p a2p vss 5f
cwa2n a2n vss 5f
cwaqp aqp vss 5f
cwaqn aqn vss 5f

.ends aalf_int2_array
