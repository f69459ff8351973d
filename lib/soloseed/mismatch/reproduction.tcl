namespace eval ::soloseed::reproduction {
    # a rerun figure and sample 0 must match within this, in ps
    variable allowed_ps 0.1
}

# the largest difference over the columns in ps, and the columns beyond the bound
proc ::soloseed::reproduction::compare {columns expected found unit} {
    variable allowed_ps
    set worst {}
    set faults {}
    foreach column $columns value $expected {
        if {![dict exists $found $column]} {
            ::soloseed::fail "no rerun value for $column"
        }
        set other [dict get $found $column]
        if {![::soloseed::is_number $value] || ![::soloseed::is_number $other]} {
            ::soloseed::fail "$column: '$value' against '$other' is no pair of numbers"
        }
        set difference [expr {abs($other - $value) * $unit * 1e12}]
        if {$worst eq "" || $difference > [dict get $worst ps]} {
            set worst [dict create ps $difference column $column]
        }
        if {$difference > $allowed_ps} {
            lappend faults [format "%s: %.4f ps apart" $column $difference]
        }
    }
    list $worst $faults
}

# the written library's value at each column's grid point
proc ::soloseed::reproduction::library_values {written cell columns} {
    set values {}
    foreach column $columns {
        lassign [split $column /] arc slew load figure
        lassign [split $arc -] from to
        set table {}
        foreach timing [dict get $written cells $cell pins $to arcs] {
            if {[dict get $timing related_pin] eq $from && [dict exists $timing tables $figure]} {
                set table [dict get $timing tables $figure]
            }
        }
        if {$table eq ""} {
            ::soloseed::fail "$cell: the written library has no $figure from $from to $to"
        }
        set found [::soloseed::liberty::grid_value $table $slew $load]
        if {$found eq ""} {
            ::soloseed::fail "$cell: $figure from $from to $to has no grid point at $slew, $load"
        }
        dict set values $column [lindex $found 0]
    }
    return $values
}

proc ::soloseed::reproduction::lane_values {samples seed} {
    if {![dict exists $samples samples $seed]} {
        ::soloseed::fail "seed $seed is not in [dict get $samples path]"
    }
    set sample [dict get $samples samples $seed]
    if {[dict get $sample status] ne "ok"} {
        ::soloseed::fail "seed $seed is [dict get $sample status] in the lanes ([dict get $sample reason]), so it has no values to reproduce"
    }
    dict get $sample values
}

# each listed seed alone in a fresh process from the lane template, and sample 0 against the library
proc ::soloseed::reproduction::run_cell {cell library options} {
    set folder [file join [dict get $options -build] mc [::soloseed::corner_get name] $cell]
    set run [::soloseed::stats::read_run [file join $folder run.txt]]
    set samples [::soloseed::stats::read_samples [file join $folder samples.csv]]
    if {![dict exists $run rerun_seeds] || [llength [dict get $run rerun_seeds]] == 0} {
        ::soloseed::fail "[file join $folder run.txt] lists no seed to rerun"
    }
    set unit [::soloseed::header_get units time]
    set columns [dict get $samples columns]
    set points [::soloseed::lanes::points $cell]
    set jobs {}
    foreach seed [dict get $run rerun_seeds] {
        set path [file normalize [file join $folder reproduction seed$seed]]
        ::soloseed::session::prepare $path [::soloseed::lanes::deck_text $cell rerun [list $seed] 0 $points]
        lappend jobs [list $seed $path]
    }
    set runs [::soloseed::session::run_all $jobs [dict get $options -jobs]]
    set rows {}
    set faults {}
    foreach job $jobs {
        set seed [lindex $job 0]
        if {[catch {
            set expected [lane_values $samples $seed]
            set found [::soloseed::lanes::figures $cell $points [::soloseed::reference::sample_lines [dict get $runs $seed]]]
            compare $columns $expected $found $unit
        } result]} {
            lappend faults "seed $seed: $result"
            continue
        }
        lassign $result worst found_faults
        lappend rows [list $seed $worst]
        foreach fault $found_faults {
            lappend faults "seed $seed: $fault"
        }
    }
    if {[catch {
        compare $columns [lane_values $samples 0] [library_values [::soloseed::liberty::read_library $library] $cell $columns] $unit
    } result]} {
        lappend faults "sample 0: $result"
    } else {
        lappend rows [list 0 [lindex $result 0]]
        foreach fault [lindex $result 1] {
            lappend faults "sample 0 against the library: $fault"
        }
    }
    list $rows $faults
}

proc ::soloseed::check_reproduction {args} {
    set options [parse_options check_reproduction {-cells {} -library {} -jobs 1 -build build} $args {-cells -library}]
    set faults {}
    set compared 0
    set worst {}
    foreach cell [dict get $options -cells] {
        lassign [reproduction::run_cell $cell [dict get $options -library] $options] rows cell_faults
        foreach row $rows {
            lassign $row seed row_worst
            puts [format "soloseed: reproduction %s seed %s: worst %.4f ps (%s)" $cell $seed \
                [dict get $row_worst ps] [dict get $row_worst column]]
            if {$worst eq "" || [dict get $row_worst ps] > [dict get $worst ps]} {
                set worst [dict merge $row_worst [dict create seed $seed cell $cell]]
            }
            incr compared
        }
        foreach fault $cell_faults {
            lappend faults "$cell $fault"
        }
    }
    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: reproduction: $fault"
        }
        fail "reproduction: [llength $faults] fault(s)"
    }
    puts [format "soloseed: reproduction of %d seed(s) within %s ps, worst %.4f ps (%s seed %s, %s)" $compared \
        $reproduction::allowed_ps [dict get $worst ps] [dict get $worst cell] [dict get $worst seed] [dict get $worst column]]
    return [dict get $worst ps]
}
