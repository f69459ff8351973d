parameters plain extracted

# median error against the kit's tables per cell, from the reference tables of two sign-off runs
if {![info exists plain]} {
    set plain [file join $root build signoff soloseed models reference.tt_025C_1v80.csv]
}
if {![info exists extracted]} {
    set extracted [file join $root build signoff extracted models reference.tt_025C_1v80.csv]
}
set lines [list [join {cell plain_figures plain_median_pct extracted_figures extracted_median_pct} \t]]
foreach row [kit_medians $plain $extracted] {
    lappend lines [join $row \t]
}
puts [join $lines \n]
