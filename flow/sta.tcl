set sta_recovery_removal_checks_enabled 1

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design leoci_encoder
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  # with no path timed the slack reads as infinite
  if {abs($slack) > 1e3} { error "no $side path was timed" }
  puts "$name = [format %.4f $slack]"
}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
