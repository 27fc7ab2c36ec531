# mux41 clock tree step, before
# Hide the clocks from the tree builder. Every clock pair comes from a jl_clkbuf, and a kit
# tree would buffer one phase of a pair apart from the other.
delete_clock [all_clocks]
puts "cts_off: clocks removed for clock_tree_synthesis"
