.control
* operating point method
* Plain Newton from the initial guess seldom converges here: with these models it ends in NaN, and the
* state it leaves made every second .op of an unchanged circuit fail its gmin stepping too. Each .op
* therefore starts with dynamic gmin stepping. When gmin and source stepping fail, ngspice would take
* the end of a short transient as the operating point, which with the 1 TH holds is not a DC one, so
* that fallback is off and an .op that fails stops the bench.
optran 0 1 1 0 10u 0

* dc holds
* Held at a fixed level, the output common mode, which moves thousands of times as far as cmfb, is
* left to a balance of currents. The servo closes that loop at DC, so one .op puts the outputs within a
* few uV of the clocked level, where a bisection of open-loop .op runs needed 30 of them and at ss_cold
* some failed.
setplot const
alter vcmtarget1 dc = target1
alter vcmtarget2 dc = target2
alter vcmhold1 dc = offset1
alter vcmhold2 dc = offset2
op
set opplot = $curplot
setplot const
let hold1 = {$opplot}.v(cmhold1) - {$opplot}.v(vbcm)
let hold2 = {$opplot}.v(cmhold2) - {$opplot}.v(vbcm)
let ota1_cm_error_uv = (({$opplot}.v(o1p) + {$opplot}.v(o1n))/2 - target1)*1e6
let ota2_cm_error_uv = (({$opplot}.v(o2p) + {$opplot}.v(o2n))/2 - target2)*1e6
destroy $opplot

* distance of each hold from the clocked average of cmfb
let cmfb1_hold_uv = (hold1 - offset1)*1e6
let cmfb2_hold_uv = (hold2 - offset2)*1e6
echo "cmfb1_hold_uv = $&cmfb1_hold_uv"
echo "cmfb2_hold_uv = $&cmfb2_hold_uv"
echo "ota1_cm_error_uv = $&ota1_cm_error_uv"
echo "ota2_cm_error_uv = $&ota2_cm_error_uv"
.endc
