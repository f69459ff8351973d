source [file join [file dirname [info script]] link.tcl]

set_load $load [get_ports $to]

# arcs from held inputs are disabled, because OpenSTA still takes the worst slew at an
# output over every arc, and an arc from a held pin is extrapolated to its zero slew
foreach {port value} $case {
    set_case_analysis $value [get_ports $port]
    foreach pin [get_pins -of_objects [get_nets $port]] {
        set_disable_timing -from [get_property $pin lib_pin_name] [get_cells -of_objects $pin]
    }
}

# OpenSTA follows a latch's data to its output only in a clocked analysis, so each enable
# becomes a clock that is open from time 0, and the driven port arrives during that phase
set period 100.0
foreach {port level} $transparent {
    set waveform [expr {$level ? [list 0 [expr {$period / 2}]] : [list [expr {$period / 2}] $period]}]
    create_clock -name open_$port -period $period -waveform $waveform [get_ports $port]
    set_input_delay $input_delay -clock open_$port [get_ports $from]
}

# arrival at the path end for every input edge and the output edge it gives
proc report_arrivals {kind slew from to} {
    global transparent edges input_delay
    if {[llength $transparent]} {
        # the path starts at the latch, which is given the data's arrival, and the edges follow the chain
        foreach {in_edge out_edge} $edges {
            set ends [find_timing_paths -${out_edge}_to [get_ports $to] -unconstrained -path_delay max]
            foreach end $ends {
                set arrival [expr {[get_property [lindex [get_property $end points] end] arrival] - $input_delay}]
                puts "SOLOSEED_$kind slew=$slew in_edge=$in_edge out_edge=$out_edge arrival=[format %.6f $arrival]"
            }
        }
        return
    }
    foreach in_edge {rise fall} {
        foreach out_edge {rise fall} {
            set ends [find_timing_paths -${in_edge}_from [get_ports $from] -${out_edge}_to [get_ports $to] \
                -unconstrained -path_delay max]
            foreach end $ends {
                set arrival [get_property [lindex [get_property $end points] end] arrival]
                puts "SOLOSEED_$kind slew=$slew in_edge=$in_edge out_edge=$out_edge arrival=$arrival"
            }
        }
    }
}
