# Routed decimator at one corner, with its SPEF and the SDC after the clock tree
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sinc3_decimator
read_spef $::env(SPEF)

set ::clock_tree_built 1
read_sdc $::env(SDC)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
