# regfile delays and power at typ

set build $::env(BUILD)
set results $::env(RESULTS)
set out $::env(OUT)

# Load the routed block at typ with its extracted parasitics
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if { $build == "macro" } {
  read_liberty $::env(ROOT)/lib/jl_array4x8_typ_1p20V_25C.lib
}
read_verilog $results/6_final.v
link_design regfile
read_sdc $::env(ROOT)/blocks/regfile/regfile.sdc
# Drop the late derates that lib/jolatch.sdc sets, because they are sign-off margin and would
# stretch the array's typical delays in the SDF
unset_timing_derate
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write the delays for the gate-level simulation
if { $::env(STEP) == "sdf" } {
  write_sdf -divider . -digits 4 -include_typ -no_timestamp $out/regfile_typ.sdf
  puts "power: $build wrote regfile_typ.sdf"

# Report the power of the simulated activity
} elseif { $::env(STEP) == "power" } {
  read_vcd -scope tb_regfile/dut $::env(VCD)
  report_activity_annotation -report_unannotated > $out/annotation.rpt
  report_power -digits 6 > $out/power.rpt
  if { $build == "macro" } {
    report_power -instances [get_cells words] -digits 6 > $out/array.rpt
  }
  puts "power: $build wrote power.rpt"
} else {
  error "power.tcl: STEP must be sdf or power, not $::env(STEP)"
}
