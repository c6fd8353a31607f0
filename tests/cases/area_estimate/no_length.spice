.subckt odd a b vss
xr a b vss rhigh w=0.5u
.ends odd
