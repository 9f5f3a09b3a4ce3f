# ACTIVITY
# Toggles per clk4 cycle, four cycles an access: the request lines change about once every
# two accesses, cs pulses once an access, and each q bit falls and recovers on every read.
set_power_activity -input -activity 0.125 -duty 0.5
set_power_activity -input_ports [get_ports cs] -activity 0.5 -duty 0.25
set_power_activity -input_ports [get_ports {q[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0

# FIGURES
set setup_slack [sta::worst_slack_scene [sta::find_scene slow] max]
set hold_slack [sta::worst_slack_scene [sta::find_scene fast] min]

report_checks -scenes slow -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/figures_setup.rpt
report_checks -scenes fast -path_delay min -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/figures_hold.rpt
report_power -scene fast > $::env(REPORTS_DIR)/figures_power.rpt
set power [lindex [sta::design_power [sta::find_scene fast]] 3]

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/figures_antenna.rpt]

set figures [open $::env(FIGURES_FILE) w]
puts $figures "setup_slack_ns [sta::time_sta_ui $setup_slack]"
puts $figures "hold_slack_ns [sta::time_sta_ui $hold_slack]"
puts $figures "antenna_nets $antenna_nets"
puts $figures "power_w $power"
close $figures
