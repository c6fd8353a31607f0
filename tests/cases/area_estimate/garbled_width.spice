.subckt odd a b vss
xn a b vss vss sg13_lv_nmos w=1uu l=1u
.ends odd
