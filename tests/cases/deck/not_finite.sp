Resistor divider that prints a figure that is not a number

vsupply vdd 0 {vdd}
r1 vdd tap 3k
r2 tap 0 1k

.control
op
echo "tap_v = nan"
.endc

.end
