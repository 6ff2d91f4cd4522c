# Sequencer timing constraints

set period 2.5
set async_inputs [get_ports {rst_n pd}]
set enables [get_ports {ref_en prebias bias_en ready}]

# Clock from the mode generator
create_clock -name dclk -period $period [get_ports dclk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and loads.
# The enable loads are the gates they switch in the macro netlist plus its
# wire estimates (30 fF on ref_en and bias_en, 15 fF on prebias).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.10 [get_ports ref_en]
set_load 0.05 [get_ports prebias]
set_load 0.04 [get_ports bias_en]
set_load 0.01 [get_ports ready]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd arrives from outside the macro at any time, and rst_n rises on a clk edge
# that this block does not see, so both are asynchronous to dclk. They reach
# only the flops' clears, and the two-flop synchroniser absorbs a release near
# a dclk edge, so removal is not checked. The delay bound keeps the release at
# every flop within one cycle, because the counter relies on all its flops
# being out of reset before awake rises two edges later.
set_input_delay 0 -clock dclk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The enables and ready drive bias switches and the macro pin, which no dclk
# edge samples, so they have no hold check. A one-cycle bound keeps each wake
# step within a cycle of the count that the transistor benches simulate.
set_max_delay $period -to $enables
set_false_path -hold -to $enables
