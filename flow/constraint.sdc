current_design pohx6_ctrl

# CLOCK
create_clock -name clk -period 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE, LOAD AND DERATE
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS PORTS
# EN and gates_low reach only the first flop of their synchronisers. At RST release every flop
# it clears or sets already sees its reset value at D, except flag_meta, whose input is the
# asynchronous gates_low and which two more flops follow, so recovery and removal are not timed.
set_false_path -from [get_ports {en gates_low rst}]

# lo_gen resynchronises drv_en on the fast clock and bias_en feeds the analog clock monitor,
# so neither output has a timing relation to clk.
set_false_path -to [get_ports {drv_en bias_en}]
