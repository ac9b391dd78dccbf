# Figures of the routed block, written beside the flow's own reports. The
# session has both corners, the SDC with its derate and the extracted
# parasitics loaded.

set figures [open $::env(REPORTS_DIR)/witlev_logic_figures.rpt w]

# worst slack at each corner
foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $figures "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# antenna violations on the final layout
puts $figures "antenna_nets = [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]"

# signal nets with pins to join and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts $figures "unrouted_nets = $unrouted"

# areas and cells, fill and taps aside
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts $figures "${name}_area_um2 = [format %.1f [expr {[$box dx] * [$box dy] / double($micron * $micron)}]]"
}
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
puts $figures "cells = $cells"

close $figures
