# Routed readout_seq in OpenSTA, slow and fast Liberty, 5% derate from the SDC

set results $::env(SEQ_RESULTS)
set report  $::env(SEQ_REPORT)

define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_verilog $results/6_final.v
link_design readout_seq
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derate in force
# The SDC sets it; it is set again here so that a report without it can't pass for one with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set out [open $report w]
puts $out "derate early 0.95 late 1.05"
foreach corner {slow fast} {
  puts $out "setup $corner [sta::worst_slack -corner $corner -max]"
  puts $out "hold $corner [sta::worst_slack -corner $corner -min]"
}

# check_setup stays silent when every endpoint is constrained
check_setup -verbose -unconstrained_endpoints > $report.setup
set checked [open $report.setup]
set text [read $checked]
close $checked
if {[regexp {There (?:is|are) (\d+) unconstrained} $text -> count]} {
  puts $out "unconstrained $count"
} else {
  puts $out "unconstrained 0"
}
close $out

# Worst paths for the log
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
