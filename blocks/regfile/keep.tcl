# regfile macro build: cells kept as written
# Connect the supplies first, because global_connect skips instances that are dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep the buffer of the gated write clock, which the flow would remove: without it WPH sees 0.25 ns
# at slow, past the array's max_transition of 0.174 ns, and repair leaves the clock net alone
set_dont_touch [get_cells write_buffer]
puts "keep: write_buffer is dont_touch"
