read_db $::env(ROUTED_ODB)

# ANTENNAS
puts "antenna_nets = [check_antennas -report_file $::env(ANTENNA_REPORT)]"

# ROUTED AND UNROUTED NETS
set routed 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND} || $terminals < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  } else {
    incr routed
  }
}
puts "routed_nets = $routed"
puts "unrouted_nets = $unrouted"

# SIZE
# Fillers and tap cells are left out of the cell count.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  incr cells
}
set core [$block getCoreArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells = $cells"
puts "core_width_um = [format %.2f [expr {double([$core dx]) / $micron}]]"
puts "core_height_um = [format %.2f [expr {double([$core dy]) / $micron}]]"
