# Routed benzol_ctrl, one corner a session: worst slacks and electrical violations at slow and fast,
# power at typical with the clocks at their 1 MOhm rates (run by python3 -m benzol.flow)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libs [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set corner $::env(BENZOL_CORNER)

# Register and latch pins without a clock, or endpoints without a constraint: check_setup's lists
proc timing_objects {no_clock unconstrained} {
  set count 0
  foreach error [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained 0 0] {
    incr count [expr {[llength $error] - 1}]
  }
  return $count
}

read_liberty [dict get $libs $corner]
read_db $::env(BENZOL_RESULTS)/6_final.odb
read_spef $::env(BENZOL_RESULTS)/6_final.spef
read_sdc $::env(BENZOL_SDC)
set_propagated_clock [all_clocks]

if { $corner eq "typ" } {
  # Clock rates at 1 MOhm and typical: T_meas 28.49 us and T_ref 2.452 us (model bench's block
  # runs, sign-off run of commit 1b572ed); activity from the gate-level run at the same rates
  create_clock -name CKM -period 28486 [get_ports CKM]
  create_clock -name CKR -period 2452 [get_ports CKR]
  set_propagated_clock [all_clocks]
  read_vcd -scope benzol_power_tb/dut $::env(BENZOL_VCD)
  set power [sta::design_power [sta::cmd_scene]]
  report_power -digits 9
  puts "power_w = [lindex $power 3]"
  puts "power_internal_w = [lindex $power 0]"
  puts "power_switching_w = [lindex $power 1]"
  puts "power_leakage_w = [lindex $power 2]"
} else {
  check_setup -verbose
  puts "unclocked_endpoints = [timing_objects 1 0]"
  puts "unconstrained_endpoints = [timing_objects 0 1]"
  puts "setup_slack_s = [sta::worst_slack_cmd max]"
  puts "hold_slack_s = [sta::worst_slack_cmd min]"
  puts "max_slew_violations = [sta::max_slew_violation_count]"
  puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
  report_check_types -max_fanout -violators
  puts "max_fanout_violations = [sta::max_fanout_violation_count]"
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
}
