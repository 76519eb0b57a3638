foreach name {MONITOR_LIB MONITOR_ODB MONITOR_RULES MONITOR_SDC} {
    if {![file readable $::env($name)]} { error "$name: $::env($name) can't be read" }
}

read_liberty $::env(MONITOR_LIB)
read_db $::env(MONITOR_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MONITOR_RULES)
write_spef $::env(MONITOR_SPEF)
read_spef $::env(MONITOR_SPEF)

set ::clock_tree_built 1
source $::env(MONITOR_SDC)
set_propagated_clock [all_clocks]

# slack
set lines {}
lappend lines "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
lappend lines "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# size, taps in the area and fillers left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double($micron * $micron)}]
    if {[$master getType] ne "CORE_WELLTAP"} { incr cells }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / double($micron * $micron)}]
lappend lines "cells = $cells"
lappend lines "cell_area_um2 = [format %.1f $area]"
lappend lines "core_area_um2 = [format %.1f $core_area]"
lappend lines "utilization_pct = [format %.1f [expr {100 * $area / $core_area}]]"

set report [open $::env(MONITOR_REPORT) w]
puts $report [join $lines \n]
close $report
