# slot_seq: 25 MHz clock, ports budgeted at 20 % of the period, 5 % derate early and late.
# Read by the flow at synthesis and again after the clock tree (flow/post_cts.tcl), and by flow/sta.tcl.
current_design slot_seq

set clk_period 40.0                 ;# ns, 25 MHz
set io_pct     0.2                  ;# the pins' logic outside takes at most 20 % of the period

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# propagated once the tree is built (post_cts.tcl and sta.tcl set ::clock_tree_built)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# inputs (rst_n, line_start, eco) come from the chip's 1.8 V logic on the same clock
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max [expr {$clk_period * $io_pct}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]         ;# pF: a level shifter's input and 100 um of wire

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
