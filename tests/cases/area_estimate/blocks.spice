.subckt leaf a b vss
xn a b vss vss sg13_lv_nmos w=1u l=1u ng=1
xc a
+ b cap_cmim w=11.5u l=11.5u
.ends leaf

* four fingers of 2 um, and a resistor twice
.subckt top a b vss
xleaf a b vss leaf
xp a b vss vss sg13_lv_pmos w=8u l=0.5u ng=4
xr a b vss rhigh w=0.5u l=10u m=2
.ends top
