# regfile timing and area report

# Time one corner of one build per session
set build $::env(BUILD)
set corner $::env(CORNER)
set results $::env(RESULTS)
set out $::env(OUT)
array set kit {
  slow sg13g2_stdcell_slow_1p08V_125C
  fast sg13g2_stdcell_fast_1p32V_m40C
}
array set array_lib {
  slow jl_array4x8_slow_1p08V_125C
  fast jl_array4x8_fast_1p32V_m40C
}

# Load the routed block with its extracted parasitics
read_liberty $::env(PLATFORM_DIR)/lib/$kit($corner).lib
if { $build == "macro" } {
  read_liberty $::env(ROOT)/lib/$array_lib($corner).lib
}
read_db $results/6_final.odb
read_sdc $::env(ROOT)/blocks/regfile/regfile.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the worst paths and the slacks
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} \
  -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} \
  -digits 3 > $out/$corner.hold.rpt
set handle [open $out/$corner.slack w]
puts $handle [format "setup_slack_ns %.4f\nhold_slack_ns %.4f" $setup $hold]
close $handle
puts [format "regfile: %s %s setup slack %.3f ns, hold slack %.3f ns" $build $corner $setup $hold]

# Report the worst pulse-width check, among them WPH's high pulse
report_check_types -min_pulse_width -verbose -digits 3 > $out/$corner.pulse.rpt

# Count the cells and their area once, without fill
if { $corner == "slow" } {
  set block [ord::get_db_block]
  set micron [expr double([$block getDbUnitsPerMicron])]
  set core [$block getCoreArea]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [string match sg13g2_fill_* [$master getName]] } {
      continue
    }
    incr cells
    set area [expr $area + [$master getWidth] * [$master getHeight] / $micron / $micron]
  }
  set handle [open $out/area.txt w]
  puts $handle [format "core_area_um2 %.2f" [expr [$core dx] * [$core dy] / $micron / $micron]]
  puts $handle [format "cell_area_um2 %.2f\ncells %d" $area $cells]
  close $handle
  puts [format "regfile: %s %d cells, %.1f um2 of cells in %.1f um2 of core" $build $cells $area \
    [expr [$core dx] * [$core dy] / $micron / $micron]]
}
