Resistor divider from the supply, a quarter of vdd at its tap

vsupply vdd 0 {vdd}
r1 vdd tap 3k
r2 tap 0 1k

.control
op
let tap_v = v(tap)
let supply_v = v(vdd)
echo "tap_v = $&tap_v"
echo "supply_v = $&supply_v"
.endc

.end
