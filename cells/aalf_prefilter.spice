.subckt aalf_prefilter vinp vinn vfp vfn vss

* series legs
* 190 squares at 1360 ohm/sq make about 260 kohm, so R fs Cin stays near 0.7 % of gain
xrp vinp vfp vss rhigh w=0.5u l=88u
xrn vinn vfn vss rhigh w=0.5u l=88u

* differential capacitor, 2 x 30 pf
* 2 R Cdiff puts the pole near 5.1 khz; halves turned opposite ways so both legs see the same bottom-plate load
xcp vfp vfn cap_cmim w=100u l=100u m=2
xcn vfn vfp cap_cmim w=100u l=100u m=2

.ends aalf_prefilter
