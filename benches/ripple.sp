AALF supply ripple rejection, range A
.param range_level=0 amp=0 ripple=20m trel=17.578125u
.include $ROOT/benches/filter_fixture.spice

* gear at reltol 1e-4 with 1e13 ohm shunts, as in the step benches
.option method=gear reltol=1e-4 rshunt=1e13
.save v(voutp) v(voutn)

.control
set num_threads=1

* same mismatch sample twice, with and without the ripple
* the quiet run carries the same offset tail after reset, so the difference is the ripple alone
tran 0.5u 3.52m
let tend = time[length(time) - 1]
if tend < 3.519m
  set aborted = "$&tend"
end
linearize v(voutp) v(voutn)
let vout = v(voutp) - v(voutn)
set rippled = $curplot

alterparam ripple=0
reset
tran 0.5u 3.52m
let tend = time[length(time) - 1]
if tend < 3.519m
  set aborted = "$&tend"
end
linearize v(voutp) v(voutn)
let vout_quiet = v(voutp) - v(voutn)
let vout_ripple = {$rippled}.vout

* an aborted transient must leave no record behind
if $?aborted
  echo "error: a transient stopped at $aborted s"
else
  set wr_singlescale
  set wr_vecnames
  wrdata ripple.dat vout_ripple vout_quiet
end
.endc
.end
