# CLOCK

# The period is written as a number because the platform reads it with sed for ABC.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Sourced again once the tree is built, so the clock is then propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS

# Every pin of the controller meets a kit buffer in the receiver: sg13g2_buf_1 drives each input,
# and each output sees the input of one plus its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# INPUTS

set asynchronous_inputs [get_ports {rst_n ready up dn clamp}]
set_input_delay -clock clk -max 2.0 $asynchronous_inputs
set_input_delay -clock clk -min 0.0 $asynchronous_inputs

# These inputs change at any time and each enters a two-stage synchroniser (rst_n and ready through
# asynchronous clears), so no hold or removal check applies to them. The setup and recovery checks
# are kept as a 10 ns bound from the pin to the first stage, so that the four control lines
# reach their synchronisers within 1% of a period of each other.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS

set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
