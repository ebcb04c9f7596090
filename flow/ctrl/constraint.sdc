create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# run0 reaches about 15 um of gate in the phase generator, soft start and discharge block.
set_load 0.02 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# The phase generator, a short distance away, loads its hold flip-flop on the rise of clk.
set_output_delay {*}$outside -max 2.0 [get_ports {run0 run1}]
set_output_delay {*}$outside -min 0.0 [get_ports {run0 run1}]

# ASYNCHRONOUS INPUTS
# en and rng change with no relation to clk, so their paths are bounded rather than
# timed against it, and their removal and hold checks are cut. At the release of en
# every register's D already equals its reset value except run0_meta and run1_meta,
# the first stages of the two synchronisers. Half a period keeps the release of all
# seven registers within one clock.
set_input_delay {*}$outside 0.0 [get_ports {en rng}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en rng}]
set_false_path -hold -from [get_ports {en rng}]
