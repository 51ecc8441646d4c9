# trim_sar runs at 10 MHz and is timed for 50 MHz

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Slow and fast corners are each judged with 5 % on every delay.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# No input has a fixed phase to clk. trim_start, code_load and dec enter
# through two-flop synchronisers, and code_in must hold still from code_load's
# rise until three clock cycles after its fall. rst_n is released without a synchroniser, which is harmless
# because only the synchronisers' first stages can change in the cycle after
# it. Hold and removal are therefore not checked, and the wire delay keeps a
# one-period bound.
set_false_path -hold -from $inputs
set_max_delay 20.0 -ignore_clock_latency -from $inputs

# Outputs
# Every output is registered and drives a level shifter into the analog side,
# where nothing samples it on clk. The 4 ns budget only keeps the wires short.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
