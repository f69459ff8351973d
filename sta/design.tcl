source $env(SOLOSEED_STA_SETUP)
set_cmd_units -time ns -capacitance pF -digits 6
foreach library $liberty {
    read_liberty $library
}
read_verilog $netlist
link_design $top

set_load $load [get_ports $to]

# arcs from held inputs are disabled, because OpenSTA still takes the worst slew at an
# output over every arc, and an arc from a held pin is extrapolated to its zero slew
foreach {port value} $case {
    set_case_analysis $value [get_ports $port]
    foreach pin [get_pins -of_objects [get_nets $port]] {
        set_disable_timing -from [get_property $pin lib_pin_name] [get_cells -of_objects $pin]
    }
}

# arrival at the path end for every input edge and the output edge it gives
proc report_arrivals {kind slew from to} {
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
