current_design menvig_seq

set clk_period 1.25
set clk_io_pct 0.2

source /opt/signoff/sdc.tcl

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock itself before.
set outside [at_mean_arrival clk]
set port_delay [expr {$clk_period * $clk_io_pct}]
set_input_delay {*}$outside $port_delay [all_inputs -no_clocks]
set_output_delay {*}$outside $port_delay [all_outputs]
