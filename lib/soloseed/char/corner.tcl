namespace eval ::soloseed {
    variable corner {}
}
namespace eval ::soloseed::temperature {
    # the temperatures over which the kit's models are characterised, in C
    variable range {-40 125}
}

proc ::soloseed::set_corner {name args} {
    variable corner
    set options [parse_options set_corner {-process {} -temp {} -rails {}} $args {-process -temp -rails}]
    set process [dict get $options -process]
    if {$process ni {tt ss ff sf fs tt_mm ss_mm ff_mm sf_mm fs_mm}} {
        fail "set_corner: process '$process' is not a section of the combined model library"
    }
    set temperature [dict get $options -temp]
    if {![is_number $temperature]} {
        fail "set_corner: temperature '$temperature' is not a number"
    }
    set rails [dict get $options -rails]
    if {[llength $rails] % 2 || [llength $rails] == 0} {
        fail "set_corner: -rails takes pairs of rail and volts"
    }
    foreach {rail volts} $rails {
        if {![is_number $volts]} {
            fail "set_corner: rail $rail has voltage '$volts'"
        }
    }
    set extrapolated [temperature::extrapolated $temperature]
    if {$extrapolated} {
        puts "soloseed: [temperature::note $name $temperature]"
    }
    set corner [dict create name $name process $process temp $temperature rails $rails extrapolated $extrapolated]
    return $name
}

proc ::soloseed::corner_get {key} {
    variable corner
    if {$corner eq ""} {
        fail "no corner: call set_corner first"
    }
    dict get $corner $key
}

# the one map of volts per power and ground pin, read by sources, drive levels and thresholds alike
proc ::soloseed::rail_map {cell} {
    set rails [corner_get rails]
    set map {}
    dict for {pin rail} [cell_get $cell rail_map] {
        if {![dict exists $rails $rail]} {
            fail "$cell: rail $rail of pg_pin $pin is not set at corner [corner_get name]"
        }
        dict set map $pin [dict get $rails $rail]
    }
    return $map
}

proc ::soloseed::pin_swing {cell pin} {
    set map [rail_map $cell]
    set power [dict get [cell_get $cell pins] $pin power]
    set ground [dict get [cell_get $cell pins] $pin ground]
    list [dict get $map $ground] [dict get $map $power]
}

proc ::soloseed::temperature::extrapolated {temperature} {
    variable range
    lassign $range low high
    expr {$temperature < $low || $temperature > $high}
}

# the one line that the run prints and the library carries at a corner outside the models' range
proc ::soloseed::temperature::note {corner temperature} {
    variable range
    lassign $range low high
    format "%s at %g C lies outside the models' range of %g to %g C, so its figures are extrapolated" \
        $corner $temperature $low $high
}
