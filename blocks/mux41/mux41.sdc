# mux41 constraints
current_design mux41

# Run CK at 200 MHz, so that Y carries 400 Mb/s
set clk_period 5.0
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports CK]

# Put the divided clock on the buffer after the divider, because a generated clock on the
# flip-flop's own output stops the clock tree builder
create_generated_clock -name clk_half -source [get_ports CK] -divide_by 2 [get_pins div_buf/X]

# Allow for jitter and for the skew between the three clock buffers
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Change the data inputs once per divided period, half a period of CK after the register closes
set data_inputs [get_ports {D1 D2 D3 D4}]
set_input_delay -clock clk_half -clock_fall [expr $clk_period * 0.5] $data_inputs

# Release the reset between clock edges, after a falling edge of CK
set_input_delay -clock clk -clock_fall -max [expr $clk_period * $io_fraction] [get_ports RST_N]
set_input_delay -clock clk -clock_fall -min 0 [get_ports RST_N]

# Sample Y at both edges of CK, because the output carries one bit in each half period
set_output_delay -clock clk -max [expr $clk_period * $io_fraction] [get_ports Y]
set_output_delay -clock clk -min 0 [get_ports Y]
set_output_delay -clock clk -clock_fall -add_delay -max [expr $clk_period * $io_fraction] [get_ports Y]
set_output_delay -clock clk -clock_fall -add_delay -min 0 [get_ports Y]

# Drive the inputs and load the output as neighbouring kit cells would
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Apply the library's usage constraints: the late derate at pass inputs and the cold write pulse.
# The flow copies this file into its results, so the path comes from config.mk and the Makefile.
source $::env(JOLATCH_SDC)
