# regfile macro placement

# Put the array in the core's lower left corner, so that no row is left too narrow for a strap
set block [ord::get_db_block]
set micron [expr double([$block getDbUnitsPerMicron])]
set core [$block getCoreArea]
place_macro -macro_name words -location [list [expr [$core xMin] / $micron] [expr [$core yMin] / $micron]] \
  -orientation R0
