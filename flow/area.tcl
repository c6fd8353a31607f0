read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

proc rect_um2 {rect dbu} {
  expr {double([$rect dx]) * [$rect dy] / $dbu / $dbu}
}

set gate [$block findInst clock_gate]
if {$gate eq "NULL" || [[$gate getMaster] getName] ne "sg13g2_lgcp_1"} {
  error "the clock gate is no longer an sg13g2_lgcp_1"
}

set instances 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr instances
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

puts [format "die_area_um2 = %.2f" [rect_um2 [$block getDieArea] $dbu]]
puts [format "core_area_um2 = %.2f" [rect_um2 [$block getCoreArea] $dbu]]
puts [format "cell_area_um2 = %.2f" $cell_area]
puts "instances = $instances"
