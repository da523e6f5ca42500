# sar_ctrl: 16 MHz, both edges
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a fifth of the period outside
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 12.5 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 12.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
