namespace eval ::soloseed::medians {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

proc ::soloseed::medians::median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {$count == 0} {
        ::soloseed::fail "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $values $middle]
    }
    expr {([lindex $values $middle-1] + [lindex $values $middle]) / 2.0}
}

# errors in percent of the kit's value, per cell, from a sign-off reference table; a few kit delays
# are negative at the slowest input ramps, so the error is taken of the kit value's size
proc ::soloseed::medians::read_errors {path} {
    variable tables
    set lines [split [string trim [::soloseed::read_text $path]] \n]
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        ::soloseed::fail "$path: the header is not that of a reference table"
    }
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields cell arc type table index own kit
        if {[llength $fields] != 7 || ![::soloseed::is_number $own] || ![::soloseed::is_number $kit] || $kit == 0} {
            ::soloseed::fail "$path:$number: garbled row '$line'"
        }
        if {$table in $tables} {
            dict lappend errors $cell [expr {100.0 * abs($own - $kit) / abs($kit)}]
        }
    }
    if {[dict size $errors] == 0} {
        ::soloseed::fail "$path: no delay or transition row"
    }
    return $errors
}

# median error per cell and over all cells of each table, as rows of cell, figures and medians
proc ::soloseed::kit_medians {args} {
    set columns {}
    set all {}
    foreach path $args {
        set errors [medians::read_errors $path]
        lappend columns $errors
        dict for {cell values} $errors {
            dict lappend all $cell
        }
    }
    set rows {}
    foreach cell [concat [lsort [dict keys $all]] all] {
        set row [list $cell]
        foreach errors $columns {
            set values [expr {$cell eq "all" ? [concat {*}[dict values $errors]]
                : ([dict exists $errors $cell] ? [dict get $errors $cell] : {})}]
            set median -
            if {[llength $values]} {
                set median [format %.2f [medians::median $values]]
            }
            lappend row [llength $values] $median
        }
        lappend rows $row
    }
    return $rows
}
