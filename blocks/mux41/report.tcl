# mux41 timing and area report

# Time one corner per session, because a divided clock's latency mixes corners in a shared one
set corner $::env(CORNER)
set results $::env(RESULTS)
set out $::env(OUT)
set kit_lib $::env(PLATFORM_DIR)/lib
array set names {
  typ  {sg13g2_stdcell_typ_1p20V_25C jolatch_typ_1p20V_25C}
  slow {sg13g2_stdcell_slow_1p08V_125C jolatch_slow_1p08V_125C}
  fast {sg13g2_stdcell_fast_1p32V_m40C jolatch_fast_1p32V_m40C}
}
lassign $names($corner) kit own

# Load the routed block with its extracted parasitics
read_liberty $kit_lib/$kit.lib
read_liberty $::env(ROOT)/lib/$own.lib
read_db $results/6_final.odb
read_sdc $::env(ROOT)/blocks/mux41/mux41.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the worst paths and the figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} \
  -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} \
  -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
# Report the worst pulse width, with the cold write pulse of lib/jolatch.sdc on every jl_latch4t_1 CLK
report_check_types -min_pulse_width > $out/$corner.pulse.rpt
set handle [open $out/$corner.pulse.rpt]
set worst [regexp -all -inline -line {^\S+ \((?:high|low)\)\s+\S+\s+\S+\s+\S+ \((?:MET|VIOLATED)\)$} [read $handle]]
close $handle
if { [llength $worst] != 1 } {
  error "mux41: no single worst pulse width in $out/$corner.pulse.rpt"
}
puts "mux41: $corner worst pulse width [lindex $worst 0]"
puts [format "mux41: %s setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
set handle [open $out/$corner.slack w]
puts $handle [format "setup_slack_ns %.4f\nhold_slack_ns %.4f" $setup $hold]
close $handle

# Write the delays for gate-level simulation and count the cells at the typical corner
if { $corner == "typ" } {
  write_sdf -divider . -digits 4 -include_typ -no_timestamp $out/mux41_typ.sdf
  puts "mux41: wrote build/mux41/timing/mux41_typ.sdf"

  set block [ord::get_db_block]
  set micron [expr double([$block getDbUnitsPerMicron])]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set cells 0
  set fills 0
  set area 0.0
  array set masters {}
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [string match sg13g2_fill_* [$master getName]] } {
      incr fills
      continue
    }
    incr cells
    incr masters([$master getName])
    set area [expr $area + [$master getWidth] * [$master getHeight] / $micron / $micron]
  }
  set handle [open $out/area.txt w]
  puts $handle [format "die_um %.2f x %.2f" [expr [$die dx] / $micron] [expr [$die dy] / $micron]]
  puts $handle [format "core_um %.2f x %.2f" [expr [$core dx] / $micron] [expr [$core dy] / $micron]]
  puts $handle [format "cell_area_um2 %.1f\ncells %d\nfill_cells %d" $area $cells $fills]
  foreach name [lsort [array names masters]] {
    puts $handle "master $name $masters($name)"
  }
  close $handle
  puts [format "mux41: %d cells, %.1f um2 of cells in a %.2f x %.2f um core" $cells $area \
    [expr [$core dx] / $micron] [expr [$core dy] / $micron]]
}
