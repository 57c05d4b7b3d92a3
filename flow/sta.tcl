# one corner per session: a forwarded clock's latency must not mix corners
read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

puts "corner $::env(CTRL_CORNER)"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints
if {$::env(CTRL_CORNER) eq "typical"} {
  set_power_activity -input -activity 0.1
  report_power
}
