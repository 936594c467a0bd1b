# 8 MHz chip clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports {wake rst_n wide}]
set_input_delay {*}$outside -min 0.0 [get_ports {wake rst_n wide}]
set_output_delay {*}$outside -max 25.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# wake and rst_n only clear the flip-flops and are released asynchronously to clk.
# Only the first synchroniser stages can change on the edge after a release, so we
# bound the clear tree instead of timing its recovery and removal. wide is just as
# asynchronous: it reaches the bw flip-flop's set and clear only in sleep, ready
# through gates and otherwise only its own synchroniser.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {wake rst_n wide}]
set_false_path -hold -from [get_ports {wake rst_n wide}]

# precharge and ready also follow these inputs through gates. Those paths end on an
# output's 25 ns external budget, so they get 35 ns, which keeps the 10 ns inside.
set_max_delay 35.0 -ignore_clock_latency -from [get_ports {wake rst_n wide}] -to [all_outputs]
