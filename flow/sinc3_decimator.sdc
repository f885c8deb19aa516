# Constraints of the sinc3 decimator
current_design sinc3_decimator

# fs_clk runs at 10 MHz at most. We time the block at 25 MHz to keep a margin of 2.5 on
# the long carry chain from the integrators through the combs.
set period 40.0
create_clock -name fs_clk -period $period [get_ports fs_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty 0.2 -setup [all_clocks]
set_clock_uncertainty 0.05 -hold [all_clocks]

# therm settles in slot 3, so it arrives three quarters of a period after the edge. lp and rst_n
# are asynchronous and timed here as if they were synchronous, which only tightens the first
# synchroniser flop and the reset release.
set therm [get_ports therm*]
set controls [list [get_ports lp] [get_ports rst_n]]
set inputs [list $therm $controls]
set_input_delay -clock fs_clk -max [expr {0.75 * $period}] $therm
set_input_delay -clock fs_clk -max [expr {0.25 * $period}] $controls
set_input_delay -clock fs_clk -min 0.0 $inputs
set_output_delay -clock fs_clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock fs_clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
