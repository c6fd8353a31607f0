Resistor divider that prints its figure twice

vsupply vdd 0 {vdd}
r1 vdd tap 3k
r2 tap 0 1k

.control
op
let tap_v = v(tap)
echo "tap_v = $&tap_v"
echo "tap_v = 0.25"
.endc

.end
