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

# LAUNCH DELAY
# Each macro line's arrival at its port less the clock's arrival at the flop that launches it,
# both at the slow corner and late, so the tree's insertion delay drops out and the derate stays.
# The flop's clock pin is the other pin of the start's instance on the path.
proc clock_arrival {pin scene} {
  set latest {}
  set paths [[lindex [$pin vertices] 0] path_iterator rise max]
  while {[$paths has_next]} {
    set path [$paths next]
    if {![regexp {^\S+ (\S+) \S+ \S+ \^ \(clock prop\)} [$path tag] -> corner]} continue
    if {$corner ne $scene} continue
    if {$latest eq {} || [$path arrival] > $latest} { set latest [$path arrival] }
  }
  $paths finish
  if {$latest eq {}} { error "no rising clock at [get_full_name $pin] in scene $scene" }
  return $latest
}

set macro_lines [get_ports {pre_n wl_en rd sae wr_en col_sel[*] a[*] d[*]}]
set clock_to_output 0.0
set launches {}
foreach end [find_timing_paths -to $macro_lines -scenes slow -path_delay max \
               -group_path_count 1000 -endpoint_path_count 16] {
  if {![$end is_output_delay]} continue
  set path [$end path]
  set start [[$path start_path] pin]
  set clock_pin {}
  foreach pin [$path pins] {
    if {$pin ne $start && [$pin instance] eq [$start instance]} { set clock_pin $pin }
  }
  if {$clock_pin eq {}} { error "no launching flop on the path to [get_full_name [$end pin]]" }
  set delay [sta::time_sta_ui [expr {[$path arrival] - [clock_arrival $clock_pin slow]}]]
  lappend launches [list $delay [get_full_name [$end pin]] [$end end_transition] \
                      [get_full_name $clock_pin]]
  set clock_to_output [expr {max($clock_to_output, $delay)}]
}
if {![llength $launches]} { error "no output paths to the macro lines" }
set report [open $::env(REPORTS_DIR)/figures_launch.rpt w]
foreach launch [lsort -real -decreasing -index 0 $launches] {
  puts $report [format "%.3f ns  %s %s from %s" {*}$launch]
}
close $report

# READ WINDOW
# The SDC holds each read line to the slow corner's window after wl_en. A data check's slack is the
# window less the spread, so the spread of the lines follows at each corner, uncertainty included.
set read_lines [get_ports {a[*] col_sel[*] pre_n rd sae}]
set window $::env(READ_WINDOW_SLOW_NS)
foreach scene {slow fast} limit {READ_WINDOW_SLOW_NS READ_WINDOW_FAST_NS} {
  set spread($scene) {}
  foreach end [find_timing_paths -to $read_lines -scenes $scene -path_delay max \
                 -group_path_count 1000 -endpoint_path_count 16] {
    if {![$end is_data_check]} continue
    set margin [sta::time_sta_ui [$end margin]]
    if {abs($margin + $window) > 1e-4} continue
    set lag [expr {-$margin - [sta::time_sta_ui [$end slack]]}]
    if {$spread($scene) eq {} || $lag > $spread($scene)} { set spread($scene) $lag }
  }
  if {$spread($scene) eq {}} { error "no read window checks in scene $scene" }
  set window_slack($scene) [expr {$::env($limit) - $spread($scene)}]
}

set figures [open $::env(FIGURES_FILE) w]
puts $figures "setup_slack_ns [sta::time_sta_ui $setup_slack]"
puts $figures "hold_slack_ns [sta::time_sta_ui $hold_slack]"
puts $figures "antenna_nets $antenna_nets"
puts $figures "power_w $power"
puts $figures "clock_to_output_ns $clock_to_output"
puts $figures "read_spread_slow_ns $spread(slow)"
puts $figures "read_spread_fast_ns $spread(fast)"
puts $figures "read_window_slack_slow_ns $window_slack(slow)"
puts $figures "read_window_slack_fast_ns $window_slack(fast)"
close $figures
