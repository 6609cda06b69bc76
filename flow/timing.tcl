# Final timing at the slow and fast Liberty corners, and the antenna check

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set derate 0.05

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# The SDC's set_load is timed wrongly until the SPEF is read again, so the SPEF is read on both sides of it.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
read_spef $results/6_final.spef

# reports
set report $::env(REPORTS_DIR)/final_corners.rpt
check_setup -verbose > $report
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} >> $report
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} >> $report
}
report_parasitic_annotation >> $report

# figures
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no constrained path: setup $setup, hold $hold"
}
set violations [check_antennas]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "clock_period_ns = %.3f" [get_property [get_clocks clk] period]]
puts [format "derate_pct = %g" [expr {100 * $derate}]]
puts "antenna_violations = $violations"
