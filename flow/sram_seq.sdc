# CLOCK
set period 5.0
set uncertainty 0.05
create_clock -name clk4 -period $period [get_ports clk4]
set_clock_uncertainty $uncertainty [get_clocks clk4]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each macro input is a gate or two of a few fF; 20 fF on every line covers it with its wire.
set inputs [get_ports {rst_n cs we addr[*] din[*] q[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk4]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# CLOCK LEAVES
# The tree builder takes its leaf fanout from this limit. Leaves of at most five flops give a
# clock edge of about 0.1 ns at the slow corner instead of 0.35 ns, which takes some 0.05 ns off
# every flop's clock to output. The data nets are buffered to it as well.
set_max_fanout 5 [current_design]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk4]

set requests [get_ports {rst_n cs we addr[*] din[*]}]
set_input_delay {*}$outside -max 0.5 $requests
set_input_delay {*}$outside -min 0.1 $requests
set_output_delay {*}$outside -max 0.5 [get_ports {dout[*] ready valid}]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# LAUNCH DELAY
# The transistor benches launch every macro line 1.7 ns after the clk4 edge, so each line must
# reach its pin 1.7 ns after the mean clock arrival. The check falls on the next edge, hence the
# period, and the uncertainty is given back because launch and use share one edge.
# flow/figures.tcl times each line from the clock at its own flop.
set_output_delay {*}$outside -max [expr {$period - $uncertainty - 1.7}] \
  [get_ports {pre_n wl_en rd sae wr_en col_sel[*] a[*] d[*]}]

# SENSE AMPLIFIER OUTPUTS
# q settles within the 6 ns that read_access allows after E0, and dout takes it at E3, three
# periods later. The sense amplifiers hold q until sae falls after E3, so the hold check stays at
# the launch edge.
set_input_delay {*}$outside -max 6.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]
set_multicycle_path -setup 3 -from [get_ports {q[*]}]
set_multicycle_path -hold 2 -from [get_ports {q[*]}]

# READ WINDOW
# A read launches a, col_sel, pre_n, rd and sae with wl_en at E0, and each must reach its pin
# within the macro's read window after wl_en. OpenSTA times a data check on the launching edge,
# and the negative margin allows exactly that lag. Both Liberty corners share this SDC, so the
# check holds the slow corner's window, and flow/figures.tcl holds the fast corner to its own.
foreach line [get_ports {a[*] col_sel[*] pre_n rd sae}] {
  set_data_check -rise_from [get_ports wl_en] -to $line -setup -$::env(READ_WINDOW_SLOW_NS)
}

# WRITE ORDER
# A write launches a, col_sel and d at E0 and raises wl_en and wr_en at E1. Every line comes from a
# clk4 register, so a margin of minus one period compares the line with the strobe of the next edge.
foreach line [get_ports {d[*]}] {
  set_data_check -rise_from [get_ports wl_en] -to $line -setup -$period
}
foreach line [get_ports {a[*] col_sel[*] d[*]}] {
  set_data_check -rise_from [get_ports wr_en] -to $line -setup -$period
}

# RESET RELEASE
# The phase and strobe flops are cleared through rst_n OR reset_seen, which the first edge of a
# reset lifts, so a rising rst_n never reaches their clear pins. rst_n must stay low over at least
# two rising edges of clk4.
set_false_path -hold -rise_from [get_ports rst_n] -to [all_registers -async_pins]
