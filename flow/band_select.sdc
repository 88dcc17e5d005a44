# CLOCKS
# The divided VCO output reaches about 85 MHz at the top of the band; 100 MHz leaves margin.
create_clock -name reference -period 31.25 [get_ports reference_clock]
create_clock -name divided -period 10.0 [get_ports divided_clock]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# The two clocks are asynchronous, but they are not declared as clock groups, because groups would
# cut the crossings below instead of bounding them. The enable and running bits enter two-flop
# synchronisers, and the count is read only after running has come through one, so one period of
# the divided clock bounds them all.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks reference] -to [get_clocks divided]
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks divided] -to [get_clocks reference]
set_false_path -hold -from [get_clocks reference] -to [get_clocks divided]
set_false_path -hold -from [get_clocks divided] -to [get_clocks reference]

# ASYNCHRONOUS INPUTS
# Reset and start enter synchronisers, and channel is held from start until busy rises.
set asynchronous_inputs [get_ports {reset_n start channel[*]}]
set_input_delay -clock reference 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
set_output_delay -clock reference -max 6.25 [all_outputs]
set_output_delay -clock reference -min 0.0 [all_outputs]
