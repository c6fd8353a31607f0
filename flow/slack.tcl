set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# one corner loaded, so the generated clock's latency comes from this corner alone
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every driver must have its extracted wire
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation] || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "6_final.spef leaves drivers unannotated"
}

report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout}
report_clock_latency

# clkf's only sink is the port, so its insertion delay is a record and no check
report_checks -unconstrained -to [get_ports clkf] -path_delay min_max

# max covers setup, recovery and the gate's enable, min covers hold and removal
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e-3} {
    error "no constrained path at the $corner corner"
  }
}
puts [format "setup_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold) * 1e9}]]
