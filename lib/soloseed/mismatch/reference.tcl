namespace eval ::soloseed::reference {}

# the middle point of each arc's 3 by 3 subset
proc ::soloseed::reference::points {cell} {
    set points {}
    foreach point [::soloseed::lanes::points $cell] {
        if {[dict get $point id] % 9 == 4} {
            dict set point id [llength $points]
            lappend points $point
        }
    }
    return $points
}

# one process a sample, drawn by .option seed alone, apart from the lane template
proc ::soloseed::reference::deck_text {cell seed points} {
    lassign [::soloseed::model_line] models section
    string map [concat [::soloseed::circuit_map $cell] [list @SEED@ $seed @MODELS@ $models @SECTION@ ${section}_mm \
        @SUBCKT@ [::soloseed::lanes::expand_multiplicity [::soloseed::cell_get $cell subckt text]] \
        @POINTS@ [::soloseed::point_blocks $cell $points] @COUNT@ [llength $points]]] [::soloseed::deck_template reference]
}

proc ::soloseed::reference::columns {cell points} {
    set columns {}
    foreach point $points {
        set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
        foreach figure $::soloseed::table_figures {
            lappend columns [::soloseed::lanes::column $arc $point $figure]
        }
    }
    return $columns
}

# the lines between a run's start and done markers, or an error naming what failed
proc ::soloseed::reference::sample_lines {run} {
    set expected {}
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        ::soloseed::fail [dict get $outcome reason]
    }
    set log [dict get $run log]
    if {![regexp {SOLOSEED_START seed=\d+\n(.*)\nSOLOSEED_DONE seed=\d+} $log -> body]} {
        ::soloseed::fail "no SOLOSEED_DONE marker"
    }
    split $body \n
}

proc ::soloseed::reference::run_cell {cell options} {
    set samples [dict get $options -samples]
    set first [dict get $options -first_seed]
    set folder [file normalize [file join [dict get $options -build] mc [::soloseed::corner_get name] $cell reference]]
    file delete -force $folder
    set points [points $cell]
    set jobs {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        ::soloseed::session::prepare [file join $folder seed$seed] [deck_text $cell $seed $points]
        lappend jobs [list $seed [file join $folder seed$seed]]
    }
    set started [clock milliseconds]
    set runs [::soloseed::session::run_all $jobs [dict get $options -jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set columns [columns $cell $points]
    set lines [list [join [concat {seed lane status reason} $columns] ,]]
    set ticks 0
    set counts {ok 0 failed 0}
    foreach job $jobs {
        set seed [lindex $job 0]
        set run [dict get $runs $seed]
        set ticks [expr {$ticks + [dict get $run ticks]}]
        set status ok
        set reason {}
        if {[catch {::soloseed::lanes::figures $cell $points [sample_lines $run]} values]} {
            lassign [list failed $values {}] status reason values
        }
        dict incr counts $status
        set fields [list $seed process $status [::soloseed::mc::csv_field [lindex [split $reason \n] 0]]]
        foreach column $columns {
            lappend fields [expr {[dict exists $values $column] ? [format %.9g [dict get $values $column]] : ""}]
        }
        lappend lines [join $fields ,]
    }
    ::soloseed::write_text [file join $folder .. reference.csv] "[join $lines \n]\n"
    set summary [list "cell $cell" "samples $samples" "first_seed $first" "seconds $seconds" "cpu_ticks $ticks" \
        "clock_ticks [exec getconf CLK_TCK]" "ok [dict get $counts ok]" "failed [dict get $counts failed]"]
    ::soloseed::write_text [file join $folder .. reference.txt] "[join $summary \n]\n"
    puts [format "soloseed: %s: reference of %d processes in %.1f s, %d cpu ticks, %d ok, %d failed" \
        $cell $samples $seconds $ticks [dict get $counts ok] [dict get $counts failed]]
    return $counts
}

proc ::soloseed::run_reference {args} {
    set options [parse_options run_reference {-cells {} -samples 200 -jobs 1 -first_seed 1001 -build build} $args {-cells}]
    mc::check_options $options
    set result {}
    foreach cell [dict get $options -cells] {
        dict set result $cell [reference::run_cell $cell $options]
    }
    return $result
}
