# regfile power grid

# Connect every supply pin
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Join the rows' Metal1 rails with TopMetal1 straps, which carry the block's supply pins.
# The platform's ring and 75.6 um straps need a core of 100 um or more.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {19.2} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}

# Drop the straps onto the array's Metal5 rails where they cross it
if {[llength [get_cells -quiet -filter "ref_name == jl_array4x8" *]] > 0} {
  define_pdn_grid -name {array} -voltage_domains {CORE} -macro -cells {jl_array4x8}
  add_pdn_connect -grid {array} -layers {Metal5 TopMetal1}
}
