# Trim logic: tester reference and the macro's clock, unrelated

create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_osc -period 33.333 [get_ports clk_osc]
set_clock_uncertainty 0.25 [all_clocks]

# Every crossing goes through a two-flop synchroniser, or is a count that is
# read only after the closed gate has come back through one, so no path
# between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_osc]

# Tester ports on clk_ref
set inputs [get_ports {start window[*] target[*]}]
set_input_delay 4.0 -clock clk_ref $inputs
set_output_delay 4.0 -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# The reset only clears the release synchroniser
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
