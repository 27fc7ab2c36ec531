# mux41 clock tree step, after
# Read the constraints again with the clocks propagated through the hand-built network
read_sdc $::env(MUX41_SDC)
set_propagated_clock [all_clocks]
set ::clock_tree_built 1
puts "cts_on: [llength [all_clocks]] clocks back, propagated"

# Repair timing at both corners, then legalise what the repair moved
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
