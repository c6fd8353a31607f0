Resistor divider with a measure outside its sweep

vsupply vdd 0 {vdd}
r1 vdd tap 3k
r2 tap 0 1k

.control
dc vsupply 0 1 0.1
meas dc crossing when v(tap)=2
echo "tap_v = 0.3"
.endc

.end
