# jolatch usage constraints
#
# Source this file in every block that uses jolatch cells, after the design is linked and its
# clocks are made (read_sdc lib/jolatch.sdc, or append it to the block's SDC). It sets what the
# Liberty views cannot carry:
#   - a late derate on each pass cell (jl_tgsel_1, jl_tglatch_1, jl_tglatchr_1, jl_latch4t_1) and
#     on each cell that drives one of their pass inputs, sized by the pass_sta bench
#   - the shortest CLK high pulse of jl_latch4t_1 that writes at ss, 1.08 V, -40 C, from the skew
#     configuration's latch4t_write1 and latch4t_cold_pulse rows
#   - a late derate on each jl_array4x8, for reads in which RA[1] moves with RA[0] or trails it by
#     up to twice the difference of their tables, sized by the read_race and read_race_lag benches
# doc/pass_sta.rst names the runs behind the first two values and doc/slice_array.rst those behind
# the third. A pass input driven straight from a port has no cell to derate: give such a port a
# driving cell and budget its delay yourself.

# Late derate of cell delays on the paths into and through a pass input
set jolatch_pass_derate 1.75

# Shortest CLK high pulse of jl_latch4t_1 in ns, at every corner
set jolatch_latch4t_cold_pulse 0.50

# Late derate of jl_array4x8's cell delays, for RA[1] moving with RA[0] or trailing it
set jolatch_array_derate 1.085

# Pass inputs of the library, cell by cell
set jolatch_pass_pins {jl_tgsel_1 {A0 A1} jl_tglatch_1 D jl_tglatchr_1 D jl_latch4t_1 D}

# Find the pass cells and the cells that drive their pass inputs
proc jolatch_pass_instances {} {
  global jolatch_pass_pins
  set found [dict create]
  foreach {cell pins} $jolatch_pass_pins {
    foreach inst [get_cells -hierarchical -quiet -filter "ref_name == $cell"] {
      dict set found [get_full_name $inst] $inst
      foreach pin $pins {
        foreach net [get_nets -quiet -of_objects [get_pins [get_full_name $inst]/$pin]] {
          foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
            set owner [get_cells -of_objects $driver]
            dict set found [get_full_name $owner] $owner
          }
        }
      }
    }
  }
  return [dict values $found]
}

# Derate the pass cells and their drivers
set jolatch_derated [jolatch_pass_instances]
if {[llength $jolatch_derated]} {
  set_timing_derate -late -cell_delay $jolatch_pass_derate $jolatch_derated
}
puts "jolatch.sdc: late derate $jolatch_pass_derate on [llength $jolatch_derated] pass cells and drivers"

# Derate every jl_array4x8. SDC derates a whole instance, not one arc, so its WD, WPH and WSEL to Q
# delays grow too, which only adds setup pessimism. A set_max_delay or path exception from RA
# would replace the path's own requirement, and set_annotated_delay adds a fixed time that does
# not scale with slew and load. An array that drives a pass input is already derated above, so it
# takes the product of both derates instead of losing the larger one.
set jolatch_arrays [get_cells -hierarchical -quiet -filter "ref_name == jl_array4x8"]
set jolatch_derated_names {}
foreach inst $jolatch_derated {
  lappend jolatch_derated_names [get_full_name $inst]
}
foreach inst $jolatch_arrays {
  set jolatch_inst_derate $jolatch_array_derate
  if {[lsearch -exact $jolatch_derated_names [get_full_name $inst]] >= 0} {
    set jolatch_inst_derate [expr {$jolatch_inst_derate * $jolatch_pass_derate}]
  }
  set_timing_derate -late -cell_delay $jolatch_inst_derate $inst
}
puts "jolatch.sdc: late derate $jolatch_array_derate on [llength $jolatch_arrays] jl_array4x8"

# Require the cold write pulse on every jl_latch4t_1
set jolatch_cold_pins {}
foreach inst [get_cells -hierarchical -quiet -filter "ref_name == jl_latch4t_1"] {
  lappend jolatch_cold_pins [get_pins [get_full_name $inst]/CLK]
}
if {[llength $jolatch_cold_pins]} {
  set_min_pulse_width -high $jolatch_latch4t_cold_pulse $jolatch_cold_pins
}
puts "jolatch.sdc: CLK high pulse of $jolatch_latch4t_cold_pulse ns on [llength $jolatch_cold_pins] jl_latch4t_1"
