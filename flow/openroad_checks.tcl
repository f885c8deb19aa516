# Antenna check of the routed block
read_db $::env(ODB)
puts "antenna_nets [check_antennas]"
