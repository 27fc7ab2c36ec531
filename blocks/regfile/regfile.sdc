# regfile constraints
current_design regfile

# Take the clock period from REGFILE_PERIOD, which the study's period search sets for each flow run
# and for its timing, and otherwise the study's common period of 6.5 ns
if {[info exists ::env(REGFILE_PERIOD)]} {
  set clk_period $::env(REGFILE_PERIOD)
} else {
  set clk_period 6.5
}
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Give the ports a fifth of the period outside the block
set inputs [get_ports {we waddr* wdata* raddr*}]
set_input_delay -clock clk -max [expr $clk_period * $io_fraction] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr $clk_period * $io_fraction] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drive the inputs and load the outputs as neighbouring kit cells would
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Apply the library's usage constraints, which derate jl_array4x8 for reads that move both address
# bits at once. The path comes in JOLATCH_SDC, because the flow copies this file into its results.
source $::env(JOLATCH_SDC)
