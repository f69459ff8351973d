namespace eval ::soloseed {
    variable corner {}
    variable limits {}
    variable refinement {passes 3 offset_share {} offset_run {}}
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

proc ::soloseed::read_limits {path} {
    variable limits
    set text [read_text $path]
    set section {}
    set number 0
    set limits {}
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[+\s*([^]\s]+)\s*\]+$} $line -> section]} {
            continue
        }
        if {$section ne "limits"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value] || ![is_number $value]} {
            fail "$path:$number: limit line '$line' is not KEY = NUMBER"
        }
        dict set limits $key $value
    }
    foreach key {arc_error_pct arc_error_ps} {
        if {![dict exists $limits $key]} {
            fail "$path: \[limits\] has no $key"
        }
    }
    return $limits
}

proc ::soloseed::set_refinement {args} {
    variable refinement
    set options [parse_options set_refinement {-passes 3 -offset_share {} -offset_run {}} $args {-offset_share -offset_run}]
    set passes [dict get $options -passes]
    if {![string is integer -strict $passes] || $passes < 1} {
        fail "set_refinement: -passes must be a positive integer"
    }
    set share [dict get $options -offset_share]
    if {![is_number $share] || $share < 0 || $share >= 1} {
        fail "set_refinement: -offset_share must be at least 0 and below 1"
    }
    set refinement [dict create passes $passes offset_share $share offset_run [dict get $options -offset_run]]
}

# the sign-off's bound at a simulated value
proc ::soloseed::arc_bound {value} {
    variable limits
    if {$limits eq ""} {
        fail "no limits: call read_limits first"
    }
    set time_unit [header_get units time]
    expr {max([dict get $limits arc_error_pct] / 100.0 * abs($value),
              [dict get $limits arc_error_ps] * 1e-12 / $time_unit)}
}

# the bound less the offset between these decks and the sign-off's, and less 0.1 ps
proc ::soloseed::refinement_target {value} {
    variable refinement
    if {[dict get $refinement offset_share] eq ""} {
        fail "no refinement offset: call set_refinement first"
    }
    set time_unit [header_get units time]
    set target [expr {[arc_bound $value] * (1.0 - [dict get $refinement offset_share]) - 0.1e-12 / $time_unit}]
    if {$target <= 0} {
        fail "the refinement target at $value is $target, so no grid can meet it"
    }
    return $target
}

# worst offset at grid points, as a share of the bound there, from the sign-off's report.json
proc ::soloseed::grid_offset {report} {
    package require json
    if {[catch {json::json2dict [read_text $report]} data options]} {
        if {[dict get $options -errorcode] eq "SOLOSEED"} {
            return -options $options $data
        }
        fail "$report: not readable as JSON ([string trim [lindex [split $data \n] 0]])"
    }
    if {![dict exists $data checks arcs items]} {
        fail "$report: no arcs items"
    }
    set time_unit [header_get units time]
    set worst {}
    set count 0
    foreach item [dict get $data checks arcs items] {
        set name [dict get $item name]
        if {![regexp {/(delay|slew)/[^/]+/(rise|fall)$} $name]} {
            continue
        }
        foreach key {table_ps ngspice_ps} {
            if {![dict exists $item $key]} {
                fail "$report: $name has no $key"
            }
        }
        set table [dict get $item table_ps]
        incr count
        foreach simulated [dict get $item ngspice_ps] {
            if {![is_number $table] || ![is_number $simulated]} {
                fail "$report: $name has a figure that is not a number"
            }
            set share [expr {abs($table - $simulated) / [arc_bound [expr {$simulated * 1e-12 / $time_unit}]] * 1e-12 / $time_unit}]
            if {$worst eq "" || $share > [dict get $worst share]} {
                set worst [dict create share $share item $name table_ps $table ngspice_ps $simulated]
            }
        }
    }
    if {$count == 0} {
        fail "$report: no grid-point delay or slew item"
    }
    dict set worst count $count
    return $worst
}

proc ::soloseed::check_offset {report} {
    variable refinement
    set committed [dict get $refinement offset_share]
    if {$committed eq ""} {
        fail "no refinement offset: call set_refinement first"
    }
    set worst [grid_offset $report]
    puts [format "soloseed: worst grid-point offset %.4f of the bound (%s, table %.4f ps, ngspice %.4f ps, %d items); refinement assumes %.4f (%s)" \
        [dict get $worst share] [dict get $worst item] [dict get $worst table_ps] [dict get $worst ngspice_ps] \
        [dict get $worst count] $committed [dict get $refinement offset_run]]
    if {[dict get $worst share] > $committed} {
        fail "the grid-point offset [format %.4f [dict get $worst share]] exceeds the [format %.4f $committed] that refinement assumes"
    }
    return [dict get $worst share]
}
