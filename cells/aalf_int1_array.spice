.subckt aalf_int1_array vfp vfn v2p v2n sump sumn v1p v1n vcmi vcmo p1 p1b p1e p2 p2b p2e rst vdd vss

* unit capacitors, 200 fF each
* top plates face the summing side, bottom plates the driven side
* cin and cfb are one unit a side, ca is 115 units so the loop sits at fs/512 (exact corner 250.5 Hz)
xcinp bp ainp cap_cmim w=11.5u l=11.5u
xcinn bn ainn cap_cmim w=11.5u l=11.5u
xcfbp bp afbp cap_cmim w=11.5u l=11.5u
xcfbn bn afbn cap_cmim w=11.5u l=11.5u
xcap sump v1p cap_cmim w=11.5u l=11.5u m=115
xcan sumn v1n cap_cmim w=11.5u l=11.5u m=115

* input sampling, transmission gates on p1
* sized for under 100 kohm at mid-rail with 1.08 V, ss, -20 C
xsinpn ainp p1 vfp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinpp ainp p1b vfp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinnn ainn p1 vfn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinnp ainn p1b vfn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input plates shorted on p2
* only the differential charge moves, the input common mode is not integrated
xshn ainp p2 ainn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshp ainp p2b ainn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedback sampling, cross-coupled for negative feedback
xsfbpn afbp p1 v2n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsfbpp afbp p1b v2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsfbnn afbn p1 v2p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsfbnp afbn p1b v2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedback plates to vcmo on p2
* this moves the common-mode charge that anchors the summing nodes at vcmi
xrfbpn afbp p2 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrfbpp afbp p2b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrfbnn afbn p2 vcmo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrfbnp afbn p2b vcmo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ota-side plates, nmos only at vcmi
* early phases open these first, so their charge injection does not depend on the signal
xbp1 bp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 bn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 bp p2e sump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bn p2e sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* summing-node reset
* no switch across ca, because its leakage would be integrated
xrstp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends aalf_int1_array
