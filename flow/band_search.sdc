source /opt/signoff/sdc.tcl

create_clock -name clk_ref -period 5.0 [get_ports clk_ref]
create_clock -name fdiv -period 4.0 [get_ports fdiv]
# the window enable and the gray count cross between the domains through two-flop synchronisers
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fdiv]
# jitter of the reference and of the divided oscillator
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# start and target come from, and the outputs go to, registers on the same clk_ref tree, so the budgets count
# from its mean arrival: 2 ns of the 5 ns period on each side, at least 0.1 ns in and 0 ns out for hold
set inputs [get_ports {start target[*]}]
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is released through a two-flop synchroniser in each domain
set_false_path -from [get_ports rst_n]
