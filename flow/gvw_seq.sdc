current_design gvw_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# ST and CMP_OK each enter a two-flop synchroniser, so no phase to CLK is assumed.
set_false_path -from [get_ports {ST CMP_OK}]
# REF_OK only clears the reset synchroniser. At its release the second stage still
# holds 0, and the first stage has a cycle to settle.
set_false_path -from [get_ports REF_OK]

# OUTPUTS
# The switches and the reset latch take these as levels. A fifth of the period is
# left to the wiring outside.
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
