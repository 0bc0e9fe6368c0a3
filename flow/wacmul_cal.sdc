current_design wacmul_cal

create_clock -name clk -period 1000 [get_ports clk]

# drivers and loads, 20 fF being the gates of the analog switches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the analog side is given 200 ns of each 1000 ns cycle for the comparator's decision and for
# the switches to settle, and -min 0 keeps every port's hold check
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# the comparator is strobed on a falling edge and read on the next rising one, so its decision
# is counted from the falling edge, a half-cycle path
set_input_delay -clock clk -clock_fall -max 200 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# rst_n comes from the bias block's start-up, not from a clocked source. It is given the same
# budget as comp so that its release is held to the recovery and removal checks.
set_input_delay -clock clk -max 200 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
