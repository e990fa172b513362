# sequencer constraints

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
set inputs [get_ports {rst_n pd}]
set outputs [get_ports {en hold fast boost ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Budgets against registers on clk elsewhere on the chip
# rst_n is taken as released by a reset synchroniser on clk, so its recovery and removal are timed.
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
