AALF supply current, range A
.param range_level=0 amp=0 ripple=0 trel=17.578125u
.include $ROOT/benches/filter_fixture.spice

.option method=gear reltol=1e-3
.save i(vdd)

.control
set num_threads=1
tran 0.5u 260u

* mean over 20 filter clocks once the bias and the common modes have settled
meas tran idd_avg avg i(vdd) from=103.125u to=259.375u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
