Transient that stops on a loop of voltage sources

vsupply vdd 0 {vdd}
vshort vdd 0 0.5
r1 vdd tap 3k
r2 tap 0 1k

.control
tran 1n 1u
let tap_v = v(tap)
echo "tap_v = $&tap_v"
.endc

.end
