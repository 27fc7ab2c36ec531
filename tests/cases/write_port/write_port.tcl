# Array write port from kit cells: worst slack at each write pin of the array, one corner
# Run from the project's root with KIT_LIB and ARRAY_LIB set: sta -exit tests/cases/write_port/write_port.tcl

read_liberty $::env(KIT_LIB)
read_liberty $::env(ARRAY_LIB)
read_verilog tests/cases/write_port/write_port.v
link_design write_port

# Clock the port as the study does, with the array's usage constraints
create_clock -name clk -period 4.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {we sel[*] wd[*] ra[*]}]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
source lib/jolatch.sdc

# Print the worst setup and hold slack into each write pin of the array
foreach pin {WSEL[0] WSEL[1] WSEL[2] WSEL[3] WD[0] WD[7]} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -to [get_pins "u_array/$pin"]]
    if {[llength $paths] == 0} {
      puts "WRITE_PORT $check $pin none"
    } else {
      puts "WRITE_PORT $check $pin [format %.4f [get_property [lindex $paths 0] slack]]"
    }
  }
}
