# CLOCK
create_clock -name clk4 -period 2.5 [get_ports clk4]
set_clock_uncertainty 0.05 [get_clocks clk4]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The macro's control buffer inputs load every control line with about 20 fF.
set inputs [get_ports {rst_n cs we addr[*] din[*] q[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk4]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk4]

set requests [get_ports {rst_n cs we addr[*] din[*]}]
set_input_delay {*}$outside -max 0.5 $requests
set_input_delay {*}$outside -min 0.1 $requests
set_output_delay {*}$outside -max 0.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# SENSE AMPLIFIER OUTPUTS
# q settles at most 4.68 ns after E0 (extracted slice, ss, 1.4 V, -20 C) and dout takes it at E3,
# three periods later. The sense amplifiers hold q until sae falls after E3, so the hold check
# stays at the launch edge.
set_input_delay {*}$outside -max 4.68 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]
set_multicycle_path -setup 3 -from [get_ports {q[*]}]
set_multicycle_path -hold 2 -from [get_ports {q[*]}]

# READ WINDOW
# A read launches a, col_sel, pre_n and rd with wl_en at E0, and each must reach its pin at most
# 0.149 ns after wl_en. OpenSTA times a data check on the launching edge, and the negative margin
# allows exactly that lag. write_skew on the extracted slice (run of commit 00278c4) measured the
# window at 0.149 ns at ff_hot and 0.569 ns at ss_cold, but the flow reads one SDC for both
# corners, so the slow corner is held to the fast corner's window as well.
foreach line [get_ports {a[*] col_sel[*] pre_n rd}] {
  set_data_check -rise_from [get_ports wl_en] -to $line -setup -0.149
}

# WRITE ORDER
# A write launches a, col_sel and d at E0 and raises wl_en and wr_en at E1. Every line comes from a
# clk4 register, so a margin of minus one period compares the line with the strobe of the next edge.
foreach line [get_ports {d[*]}] {
  set_data_check -rise_from [get_ports wl_en] -to $line -setup -2.5
}
foreach line [get_ports {a[*] col_sel[*] d[*]}] {
  set_data_check -rise_from [get_ports wr_en] -to $line -setup -2.5
}

# RESET RELEASE
# The phase and strobe flops are cleared through rst_n OR reset_seen, which the first edge of a
# reset lifts, so a rising rst_n never reaches their clear pins. rst_n must stay low over at least
# two rising edges of clk4.
set_false_path -hold -rise_from [get_ports rst_n] -to [all_registers -async_pins]
