.subckt aalf_prefilter vinp vinn vfp vfn vss

* series legs
* 176 squares a leg, small against 1/(fs cin) of the switched input, so the dc loss stays near 0.9 %
* of gain at tt and 1.4 % at ss_cold
xrp vinp vfp vss rhigh w=0.5u l=88u
xrn vinn vfn vss rhigh w=0.5u l=88u

* differential capacitor, 2 x 30 pf
* puts the pole at 4.6 khz at tt and 7.8 khz at ff_hot, where the 127.95 khz alias is still 24 dB
* down; halves turned opposite ways so both legs see the same bottom-plate load
xcp vfp vfn cap_cmim w=100u l=100u m=2
xcn vfn vfp cap_cmim w=100u l=100u m=2

.ends aalf_prefilter
