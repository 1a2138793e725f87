# pga_ctrl constraints

current_design pga_ctrl

# Reference the ports to a virtual clock, because the block has none
set period 10.0
create_clock -name vclk -period $period
set_input_delay  2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]

# Load the outputs with the core gates
set_load 0.42  [get_ports pdo]
set_load 0.1   [get_ports pdob]
set_load 0.005 [get_ports {sel[*] selb[*]}]

# Keep the power-down drivers
set_dont_touch [get_cells {u_pdo u_pdob}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
