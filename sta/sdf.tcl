source [file join [file dirname [info script]] design.tcl]

# the path timed from the delays of its SDF
foreach slew $slews {
    read_sdf [file join $sdf_folder $top.$slew.sdf]
    set_input_transition $slew [get_ports $from]
    report_annotated_delay
    report_arrivals SDF $slew $from $to
}
