# Calibration logic constraints

current_design cal_fsm

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
# Every port meets an analog block through a kit buffer. The load is one
# buffer input plus the route to the block's edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
set data_inputs [get_ports better]
set reset_inputs [get_ports {en ready}]
set gain_inputs [get_ports lg]
set_input_delay -clock clk -max 4.0 [concat $data_inputs $reset_inputs $gain_inputs]
set_input_delay -clock clk -min 0.2 [concat $data_inputs $reset_inputs $gain_inputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Reset synchroniser inputs
# en and ready clear the two synchroniser stages asynchronously, and the
# second stage resolves a release that lands near the clock edge. The paths
# keep a bound of half a period and lose their removal check.
set_max_delay 10.0 -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# Gain select synchroniser input
# lg comes from the receiver's clock domain into a two-stage synchroniser, so
# its arrival has no relation to clk. The path keeps the same bound of half a
# period and loses its hold check.
set_max_delay 10.0 -ignore_clock_latency -from $gain_inputs
set_false_path -hold -from $gain_inputs
