source /opt/signoff/sdc.tcl

# 100 MS/s sample clock, the channel's CLK inverted
create_clock -name clk -period 10 [get_ports clk]

# SIGN and MAG change 1.3 to 3.1 ns after CLK rises (channel runs, every corner), so 6.3 to 8.1 ns after the
# monitor's edge on the fall of CLK; rst comes from a synchroniser on clk, and every output goes to a flip-flop on it
set samples [get_ports {sign mag}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $samples
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports rst]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the neighbouring flip-flops share the tree, so port delays count from the mean clock arrival at the registers
# (the ideal edge before the tree is built)
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.5 $samples
set_input_delay {*}$outside -min 6.0 $samples
set_input_delay {*}$outside -max 2.0 [get_ports rst]
set_input_delay {*}$outside -min 0.1 [get_ports rst]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
