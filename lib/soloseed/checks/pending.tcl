namespace eval ::soloseed::pending {
    # sign-off checks that judge accuracy, whose misses never stand on the list
    variable signoff_gates {reference arcs}
    # the project's own accuracy gates
    variable project_gates {timed_paths refined_values pin_capacitance reproduction sigma_agreement}
    # arcs items of constraints, where a 'tool:' row may stand for the sign-off's 30% rule
    variable constraint_items {setup hold pulse}
}

# a 'tool:' row on a setup, hold or pulse-width item of the arcs check, and on no delay or slew item
proc ::soloseed::pending::tool_constraint_row {row} {
    variable constraint_items
    lassign $row key reason
    set parts [split $key :]
    if {[lindex $parts 1] ne "arcs" || [llength $parts] != 3 || ![string match "tool:*" $reason]} {
        return 0
    }
    set segments [split [lindex $parts 2] /]
    if {"delay" in $segments || "slew" in $segments} {
        return 0
    }
    foreach kind $constraint_items {
        if {$kind in $segments} {
            return 1
        }
    }
    return 0
}

proc ::soloseed::pending::read_rows {path} {
    if {![file exists $path]} {
        ::soloseed::fail "$path: no pending list"
    }
    set rows {}
    set number 0
    foreach line [split [::soloseed::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::soloseed::fail "$path:$number: a row is a key and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*./-]+(:\S+)?$} $key]} {
            ::soloseed::fail "$path:$number: '$key' is no NAME:CHECK or NAME:CHECK:ITEM key"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# an accuracy gate never stands on the list
proc ::soloseed::pending::accuracy_rows {rows} {
    variable signoff_gates
    variable project_gates
    set found {}
    foreach row $rows {
        lassign $row key reason number
        set parts [split $key :]
        set check [lindex $parts 1]
        if {[tool_constraint_row $row]} {
            continue
        }
        if {$check in $signoff_gates || ([lindex $parts 0] eq "plan" && $check in $project_gates)} {
            lappend found $row
        }
    }
    return $found
}

proc ::soloseed::check_pending {path} {
    set rows [pending::read_rows $path]
    puts "soloseed: $path holds [llength $rows] row(s):"
    foreach row $rows {
        lassign $row key reason
        puts "  $key  $reason"
    }
    set gates [pending::accuracy_rows $rows]
    if {[llength $gates]} {
        foreach row $gates {
            puts stderr "soloseed: $path:[lindex $row 2]: [lindex $row 0] is an accuracy gate and may not stand on the pending list"
        }
        fail "[llength $gates] accuracy gate(s) on the pending list"
    }
    return [llength $rows]
}
