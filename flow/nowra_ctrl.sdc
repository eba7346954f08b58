# nowra_ctrl constraints, 6.144 MHz modulator clock

set clk_period 162.760
set io_fraction 0.3

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max [expr {$io_fraction * $clk_period}] [get_ports {code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code_in[*]}]
set_output_delay -clock clk -max [expr {$io_fraction * $clk_period}] [get_ports {reset code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {reset code[*]}]

# rst_n and reset_req are asynchronous and reach only the asynchronous set and
# reset pins. Their release is retimed inside (rst_n_seen, then the two-flop
# synchroniser), so no path from them carries a bound. The delay only keeps
# check_setup clean.
set_input_delay -clock clk 0.0 [get_ports {rst_n reset_req}]
set_false_path -from [get_ports {rst_n reset_req}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
