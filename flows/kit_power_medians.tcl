parameters library kit_library

# median error of leakage and internal energy against the kit's tables, per cell
if {![info exists library]} {
    set library [file join $root liberty soloseed_lpflow__tt_025C_1v80.lib]
}
if {![info exists kit_library]} {
    source [file join $root flows corner.tcl]
}
set lines [list [join {cell leakage_states leakage_median_pct energy_points energy_median_pct} \t]]
foreach row [kit_power_medians $library $kit_library] {
    lappend lines [join $row \t]
}
puts [join $lines \n]
