# Mode sequencer constraints

current_design mode_sequencer

# Clock
set period 12.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Reference the inputs to clk so that the bounds below time them
set async_inputs [get_ports {rst_n gain_strobe}]
set_input_delay 0 -clock clk $async_inputs

# rst_n asserts asynchronously and is released through reset_sync, and
# gain_strobe passes strobe_sync. Both change at any phase of clk, so their
# hold and removal checks are cut and one period bounds the wire to the
# first flop instead of a setup check against an edge.
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# hold_cycles is quasi-static. It is loaded only on the first edge after
# reset_sync releases or on a strobe that has passed strobe_sync, so a value
# that is settled when rst_n or gain_strobe rises has two edges to arrive.
# It gets the same bound and no hold check.
set config_inputs [get_ports {hold_cycles[*]}]
set_input_delay 0 -clock clk $config_inputs
set_max_delay $period -ignore_clock_latency -from $config_inputs
set_false_path -hold -from $config_inputs

# gain_in arrives with gain_strobe and is held for three periods after the
# strobe rises. gain takes it unsynchronised on the load edge, at least two
# periods after the strobe, so it gets the same bound and no hold check.
set gain_inputs [get_ports {gain_in[*]}]
set_input_delay 0 -clock clk $gain_inputs
set_max_delay $period -ignore_clock_latency -from $gain_inputs
set_false_path -hold -from $gain_inputs

# Leave preamble and gain 4 ns of the period for their wires into the channel
set mode_outputs [get_ports {preamble gain[*]}]
set_output_delay -max 4.0 -clock clk $mode_outputs
set_output_delay -min 0.0 -clock clk $mode_outputs
