current_design ctrl

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Each input is driven by a gate and each output drives one gate of the
# analog blocks' own buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# rst_n, range_sel and chop_en are asynchronous and each meets a two-flop
# synchroniser, so they keep a bound of one period and no hold check.
set async_inputs [get_ports {rst_n range_sel chop_en}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The outputs drive switches that no clock samples, so a maximum delay holds
# them to half a period from the clock edge.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -to [all_outputs]
