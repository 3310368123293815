# clock
create_clock -name clk -period 8000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 2.0 [get_ports {SU_EN READY}]
set_output_delay -clock clk -min 0.0 [get_ports {SU_EN READY}]

# PD and VDD_OK are asynchronous to CLK: a bound on their paths and no hold check, because the two clock
# gates, the reset synchroniser and the measure's resets take them in.
set_input_delay -clock clk 0.0 [get_ports {PD VDD_OK}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {PD VDD_OK}]
set_false_path -hold -from [get_ports {PD VDD_OK}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
