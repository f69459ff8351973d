source [file join [file dirname [info script]] design.tcl]

# the mode is set after linking and before the first timing update, because
# OpenSTA 3.1 aborts (malloc error) when the mode changes once timing has run
set sta_pocv_mode normal
set_input_transition $slew [get_ports $from]
report_checks -${edge}_from [get_ports $from] -to [get_ports $to] -unconstrained \
    -fields {slew variation input_pin} -digits 6
