AALF supply current, range A
.param range_level=0 amp=0 ripple=0 trel=17.578125u settle=0
.include $ROOT/benches/filter_fixture.spice

.save i(vdd)

.control
set num_threads=1
set xtrtol=7
tran 0.5u 260u

* mean over 20 filter clocks once the bias and the common modes have settled
let tend = time[length(time) - 1]
if tend < 259.9u
  echo "error: the transient stopped at $&tend s"
else
  meas tran idd_avg avg i(vdd) from=103.125u to=259.375u
  let idd_ua = -idd_avg*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
