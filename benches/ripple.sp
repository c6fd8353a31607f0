AALF supply ripple rejection, range A
.param range_level=0 amp=0 ripple=20m trel=17.578125u
.include $ROOT/benches/filter_fixture.spice

.option method=gear reltol=1e-3
.save v(voutp) v(voutn)

.control
set num_threads=1

* same mismatch sample twice, with and without the ripple
* the quiet run carries the same offset tail after reset, so the difference is the ripple alone
tran 0.5u 3.52m
linearize v(voutp) v(voutn)
let vout = v(voutp) - v(voutn)
set rippled = $curplot

alterparam ripple=0
reset
tran 0.5u 3.52m
linearize v(voutp) v(voutn)
let vout_quiet = v(voutp) - v(voutn)
let vout_ripple = {$rippled}.vout

set wr_singlescale
set wr_vecnames
wrdata ripple.dat vout_ripple vout_quiet
.endc
.end
