# mux41 nets and cells kept as written
# Connect the supplies first, because global_connect skips instances that are dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep the output buffer, which isolates the selector's pass gates from the port
set_dont_touch [get_cells out_buf]

# Keep the complementary pairs unbuffered, so that both phases of a pair leave one clock buffer
foreach net {high_p high_n low_p low_n reg_p reg_n} {
  set_dont_touch [get_nets $net]
}
puts "keep: out_buf and the six clock-pair nets are dont_touch"
