.subckt toy vss vb out
xn1 mid vb vss vss sg13_lv_nmos w=4u l=1u ng=2
xn1b vss vb mid vss sg13_lv_nmos w=1u l=1u
xn2 out vb mid vss sg13_lv_nmos w=2u l=1u
.ends toy
