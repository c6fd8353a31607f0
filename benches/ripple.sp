AALF supply ripple rejection, range A
.param range_level=0 amp=0 ripple=20m trel=17.578125u settle=0
.include $ROOT/benches/filter_fixture.spice

.save v(voutp) v(voutn)

.control
set num_threads=1
set xtrtol=7

* one run: the divider's d_cosim instance cannot be run a second time in the same session,
* so the offset tail after release is fitted out by measure.ripple, not subtracted
* 0.5 ms after release, then the 3 ms window
tran 0.5u 3.52m
let tend = time[length(time) - 1]
if tend < 3.519m
  set aborted = "$&tend"
end
linearize v(voutp) v(voutn)
let vout = v(voutp) - v(voutn)

* an aborted transient must leave no record behind
if $?aborted
  echo "error: the transient stopped at $aborted s"
else
  set wr_singlescale
  set wr_vecnames
  wrdata ripple.dat vout
end
.endc
.end
