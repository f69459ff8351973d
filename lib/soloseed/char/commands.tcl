namespace eval ::soloseed {
    namespace export set_kit read_liberty_header set_corner define_cell define_arc level_shifter_cells \
        run_char write_liberty read_limits set_refinement check_offset check_pending check_supply kit_get \
        define_path check_paths define_driven_path check_driven_paths check_refined check_mapping check_capacitance check_ranges \
        check_constraints sweep_edge run_mc write_mc_report write_sigma_liberty run_reference \
        check_reproduction check_agreement set_netlist_source extract_cell kit_medians check_power kit_power_medians
}

proc ::soloseed::fail {message} {
    return -code error -errorcode {SOLOSEED} $message
}

# spec maps each option to its default, and required lists those that must be given
proc ::soloseed::parse_options {command spec arguments {required {}}} {
    set values $spec
    if {[llength $arguments] % 2} {
        fail "$command: options come in pairs, got: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $spec $name]} {
            fail "$command: unknown option $name (expected one of [join [lsort [dict keys $spec]] {, }])"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {![dict exists $arguments $name]} {
            fail "$command: missing option $name"
        }
    }
    return $values
}

proc ::soloseed::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

proc ::soloseed::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::soloseed::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::soloseed::line_of {text offset} {
    expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}
}

# SI values in decks keep six significant digits, like ngspice's own echo
proc ::soloseed::si {value} {
    format %.6g $value
}

proc ::soloseed::sha256_text {text} {
    lindex [exec sha256sum << $text] 0
}

proc ::soloseed::sha256_file {path} {
    lindex [exec sha256sum $path] 0
}

# a report left by an earlier run must not pass this one
proc ::soloseed::fresh_folder {folder stale} {
    set folder [file normalize $folder]
    file mkdir $folder
    foreach name $stale {
        file delete [file join $folder $name]
    }
    return $folder
}
