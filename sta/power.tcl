source [file join [file dirname [info script]] link.tcl]

# densities are toggles per ns, because the command time unit is ns
foreach {port slew density duty} $inputs {
    set_input_transition $slew [get_ports $port]
    set_power_activity -input_ports [get_ports $port] -density $density -duty $duty
}
foreach {port load} $outputs {
    set_load $load [get_ports $port]
}
if {[llength $input_activity]} {
    set_power_activity -input -density [lindex $input_activity 0] -duty [lindex $input_activity 1]
}

if {$instances} {
    report_power -instances [get_cells *] -digits 8 > $report
} else {
    report_power -digits 8 > $report
}
