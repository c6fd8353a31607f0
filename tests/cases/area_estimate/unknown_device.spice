.subckt odd a b
xd a b nokit_diode w=1u l=1u
.ends odd
