* step record and summing-node check, shared by both ranges
* the deck sets tstop, tmax and twin with .csparam

* the summing nodes are also read over one range B clock from 0.1 ms after release, before their
* anchor has pulled them in
.csparam tearly={trel+0.1m} tearlyend={trel+0.1m+31.25u}

.save v(voutp) v(voutn) v(xfilter.p1) v(xfilter.sum1p) v(xfilter.sum1n) v(xfilter.sum2p) v(xfilter.sum2n) v(xfilter.vcmi)

.control
set num_threads=1
set xtrtol=7

* tmax also caps the internal step, so keep it near a tenth of a clock period
tran $&tmax $&tstop

* an aborted transient must leave no record and no figure behind
let tend = time[length(time) - 1]
if tend < tstop - 1u
  echo "error: the transient stopped at $&tend s"
else
  let vout = v(voutp) - v(voutn)
  let p1 = v(xfilter.p1)
  set wr_singlescale
  set wr_vecnames
  wrdata step.dat vout p1

  * summing-node common modes against vcmi
  let tfrom = tstop - twin
  let sum1_cm = (v(xfilter.sum1p) + v(xfilter.sum1n))/2 - v(xfilter.vcmi)
  let sum2_cm = (v(xfilter.sum2p) + v(xfilter.sum2n))/2 - v(xfilter.vcmi)
  meas tran sum1_err avg sum1_cm from=$&tfrom to=$&tstop
  meas tran sum2_err avg sum2_cm from=$&tfrom to=$&tstop
  meas tran sum1_early avg sum1_cm from=$&tearly to=$&tearlyend
  meas tran sum2_early avg sum2_cm from=$&tearly to=$&tearlyend
  let sum1_mv = sum1_err*1000
  let sum2_mv = sum2_err*1000
  let sum1_early_mv = sum1_early*1000
  let sum2_early_mv = sum2_early*1000
  echo "sum1_cm_error_mv = $&sum1_mv"
  echo "sum2_cm_error_mv = $&sum2_mv"
  echo "sum1_cm_early_mv = $&sum1_early_mv"
  echo "sum2_cm_early_mv = $&sum2_early_mv"
end
.endc
