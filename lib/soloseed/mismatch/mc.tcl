namespace eval ::soloseed::mc {
    variable runs {}
}

proc ::soloseed::mc::check_options {options} {
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 1} {
        ::soloseed::fail "run_mc: -samples must be an integer of at least 1, not '$samples'"
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::soloseed::fail "run_mc: -jobs must be an integer of at least 1, not '$jobs'"
    }
    set first [dict get $options -first_seed]
    if {![string is integer -strict $first] || $first < 1} {
        ::soloseed::fail "run_mc: -first_seed must be an integer of at least 1, because setseed refuses 0, not '$first'"
    }
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        ::soloseed::fail "run_mc: -cells names no cell"
    }
    set corner [::soloseed::corner_get name]
    foreach cell $cells {
        ::soloseed::cell_get $cell
        if {![dict exists $::soloseed::results $corner $cell]} {
            ::soloseed::fail "run_mc: $cell has no nominal result at $corner; run_char it first"
        }
        if {[llength [::soloseed::cell_get $cell arcs]] == 0} {
            ::soloseed::fail "run_mc: $cell has no timing arc, so no figure of it has a sigma"
        }
    }
}

# the least of the job limit, the core count and the sample count
proc ::soloseed::mc::lane_count {jobs samples} {
    expr {min($jobs, [exec nproc], $samples)}
}

proc ::soloseed::mc::csv_field {text} {
    return "\"[string map {\" \"\"} $text]\""
}

# one line a sample, appended and flushed at once
proc ::soloseed::mc::record {cell points columns channel record} {
    set values {}
    set status [dict get $record status]
    set reason [dict get $record reason]
    if {$status eq "ok" && [catch {::soloseed::lanes::figures $cell $points [dict get $record lines]} values]} {
        set status failed
        set reason $values
        set values {}
    }
    set fields [list [dict get $record seed] [dict get $record lane] $status [csv_field [lindex [split $reason \n] 0]]]
    foreach column $columns {
        lappend fields [expr {[dict exists $values $column] ? [format %.9g [dict get $values $column]] : ""}]
    }
    puts $channel [join $fields ,]
    flush $channel
}

# the first and last seed of every lane, and the first seed of every restarted process
proc ::soloseed::mc::rerun_seeds {lanes records} {
    set seeds {}
    foreach lane $lanes {
        lappend seeds [lindex [dict get $lane seeds] 0] [lindex [dict get $lane seeds] end]
    }
    set seen {}
    foreach record $records {
        set key [list [dict get $record lane] [dict get $record process]]
        if {[dict get $record process] > 1 && ![dict exists $seen $key] && [dict get $record seed] != 0} {
            dict set seen $key 1
            lappend seeds [dict get $record seed]
        }
    }
    lsort -integer -unique $seeds
}

# cpu ticks of the lanes against one process a sample, each loading the models
proc ::soloseed::mc::speed {outcome samples} {
    set load [dict get $outcome load_ticks]
    set median [dict get $outcome median_ticks]
    set cpu [dict get $outcome cpu_ticks]
    set ratio -
    if {[::soloseed::is_number $load] && [::soloseed::is_number $median] && $load + $median > 0} {
        set ratio [format %.4f [expr {$cpu / double($samples * ($load + $median))}]]
    }
    dict create clock_ticks [exec getconf CLK_TCK] load_ticks $load median_ticks $median cpu_ticks $cpu ratio $ratio
}

proc ::soloseed::mc::start_lane {cell points lane seeds sample0 folder} {
    ::soloseed::write_text [file join $folder lane.sp] [::soloseed::lanes::deck_text $cell $lane $seeds $sample0 $points]
    ::soloseed::write_text [file join $folder .spiceinit] [::soloseed::session::spiceinit]
    list stdbuf -oL ngspice -b lane.sp
}

proc ::soloseed::mc::run_cell {cell options} {
    set samples [dict get $options -samples]
    set first [dict get $options -first_seed]
    set folder [file normalize [file join [dict get $options -build] mc [::soloseed::corner_get name] $cell]]
    # the reference samples beside them are kept, because they are run once per build
    file delete -force [file join $folder lanes] [file join $folder samples.csv] [file join $folder run.txt] \
        [file join $folder report.txt] [file join $folder reproduction]
    file mkdir $folder
    set points [::soloseed::lanes::points $cell]
    set columns {}
    foreach point $points {
        set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
        foreach figure $::soloseed::table_figures {
            lappend columns [::soloseed::lanes::column $arc $point $figure]
        }
    }
    set seeds {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        lappend seeds $seed
    }
    set count [lane_count [dict get $options -jobs] $samples]
    set lanes {}
    set number 1
    foreach range [::soloseed::lanes::ranges $seeds $count] {
        lappend lanes [dict create name lane$number seeds $range sample0 [expr {$number == 1}]]
        incr number
    }

    set channel [open [file join $folder samples.csv] w]
    puts $channel [join [concat {seed lane status reason} $columns] ,]
    flush $channel
    set started [clock milliseconds]
    set failed [catch {
        ::soloseed::supervisor::run $lanes [dict create -start [list ::soloseed::mc::start_lane $cell $points] \
            -on_sample [list ::soloseed::mc::record $cell $points $columns $channel] -folder [file join $folder lanes]]
    } outcome options_out]
    close $channel
    if {$failed} {
        return -options $options_out $outcome
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set speed [speed $outcome $samples]
    set rerun [rerun_seeds $lanes [dict get $outcome records]]
    set lines [list "cell $cell" "corner [::soloseed::corner_get name]" "samples $samples" "first_seed $first" \
        "lanes $count" "processes [dict get $outcome processes]" "points [llength $points]" "seconds $seconds"]
    foreach key {clock_ticks load_ticks median_ticks cpu_ticks ratio} {
        lappend lines "$key [dict get $speed $key]"
    }
    lappend lines "rerun_seeds $rerun"
    ::soloseed::write_text [file join $folder run.txt] "[join $lines \n]\n"
    set counts [dict get $outcome counts]
    puts [format "soloseed: %s: %d samples and sample 0 on %d lane(s) in %.1f s: %d ok, %d failed, %d timed out" \
        $cell $samples $count $seconds [dict get $counts ok] [dict get $counts failed] [dict get $counts timed_out]]
    puts [format "soloseed: %s: model load %s cpu ticks, median sample %s, lanes %s in all, %s of %d times load and sample (%s ticks a second)" \
        $cell [dict get $speed load_ticks] [dict get $speed median_ticks] [dict get $speed cpu_ticks] \
        [dict get $speed ratio] $samples [dict get $speed clock_ticks]]
    return $counts
}

proc ::soloseed::run_mc {args} {
    set options [parse_options run_mc {-cells {} -samples {} -jobs 1 -first_seed 1 -build build} $args {-cells -samples}]
    mc::check_options $options
    set result {}
    foreach cell [dict get $options -cells] {
        dict set result $cell [mc::run_cell $cell $options]
    }
    return $result
}
