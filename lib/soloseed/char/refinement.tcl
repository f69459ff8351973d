namespace eval ::soloseed {
    variable limits {}
    variable refinement {passes 3 offset_share {} offset_run {}}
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
