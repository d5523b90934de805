# Trim sequencer constraints

current_design nilsa_trimseq

set clk_period 976.5625

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp comes from the D-latch, which changes just after the falling clk edge.
# It settles within 20 ns of that edge and holds until the next one.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period + 20.0}] [get_ports cmp]
set_input_delay {*}$outside -min [expr {0.5 * $clk_period}] [get_ports cmp]

# start and rst_n are taken to come from logic clocked by clk, so the release of
# rst_n gets recovery and removal checks like any synchronous input.
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {start rst_n}]

set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
