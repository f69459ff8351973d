source [file join [file dirname [info script]] design.tcl]

foreach slew $slews {
    set_input_transition $slew [get_ports $from]
    report_arrivals STA $slew $from $to
    foreach in_edge {rise fall} {
        report_checks -${in_edge}_from [get_ports $from] -to [get_ports $to] -unconstrained \
            -fields {slew cap input_pins} -digits 5
    }
    write_sdf -digits 6 -no_timestamp [file join $sdf_folder $top.$slew.sdf]
}
