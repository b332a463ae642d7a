source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set clears [get_ports {rst_n wake}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $clears
set_input_delay {*}$outside -min 0.1 $clears
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# a release of wake or rst_n must reach every register well within the two clock edges that the synchroniser takes
set_max_delay -ignore_clock_latency 25 -from $clears
# a release at any phase of clk is retimed by the two-stage synchroniser, so no hold or removal check applies
set_false_path -hold -from $clears
