set root $::env(PROJECT_ROOT)
set results $root/build/flow/results/ihp-sg13g2/sequencer/base
set reports $root/build/flow/reports/ihp-sg13g2/sequencer/base
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $cells/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $cells/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/sequencer.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst of both corners
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -corner $corner -max]
  lappend hold [sta::worst_slack -corner $corner -min]
  puts "$corner: setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}
report_checks -path_delay min_max -format full_clock_expanded -digits 3

# detailed-route violations, one line each in the DRC report
set violations 0
set drc [open $reports/5_route_drc.rpt]
foreach line [split [read $drc] "\n"] {
  if {[string match "*violation type:*" $line]} {
    incr violations
  }
}
close $drc

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
