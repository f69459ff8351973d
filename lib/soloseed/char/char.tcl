namespace eval ::soloseed {
    variable build build
    variable results {}
    variable table_figures {cell_rise cell_fall rise_transition fall_transition}
}

proc ::soloseed::arc_name {arc} {
    return "[dict get $arc from]-[dict get $arc to]"
}

proc ::soloseed::run_char {args} {
    variable build
    variable refinement
    set options [parse_options run_char {-cells {} -jobs 1 -build build} $args]
    set limit [dict get $options -jobs]
    if {![string is integer -strict $limit] || $limit < 1} {
        fail "run_char: -jobs must be a positive integer, not '$limit'"
    }
    set build [dict get $options -build]
    set cells [char_cells [dict get $options -cells]]
    set corner [corner_get name]
    set passes [dict get $refinement passes]
    refinement_target 1.0
    cache::set_folder [file join $build cache]
    set report_folder [file join $build char $corner]
    file mkdir $report_folder

    set state [char_state $cells]
    set failures {}
    set started [clock milliseconds]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        if {![refinement_pass $cells $pass $passes $limit state failures]} {
            break
        }
    }
    constraint_pass $cells state failures $corner $limit

    store_results $cells $corner $state
    write_summary [file join $report_folder summary.tsv] $cells $state [expr {([clock milliseconds] - $started) / 1000.0}]
    write_failures [file join $report_folder failures.tsv] $failures
    return [llength $cells]
}

proc ::soloseed::char_cells {cells} {
    variable cell_order
    if {$cells eq ""} {
        set cells $cell_order
    }
    foreach cell $cells {
        cell_get $cell
        if {[llength [cell_get $cell arcs]] == 0} {
            fail "run_char: cell $cell has no arcs"
        }
    }
    return $cells
}

# per cell and arc: index and simulated values
proc ::soloseed::char_state {cells} {
    set state {}
    foreach cell $cells {
        set arcs {}
        foreach arc [cell_get $cell arcs] {
            lappend arcs [dict create index_1 [dict get $arc index_1] index_2 [dict get $arc index_2] \
                simulated {} kit_size [list [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]] \
                worst {} points 0 passes 0]
        }
        dict set state $cell [dict create arcs $arcs clamp {} constraints {} done 0]
    }
    return $state
}

# returns 0 once no cell is left to refine
proc ::soloseed::refinement_pass {cells pass passes limit stateName failuresName} {
    upvar 1 $stateName state $failuresName failures
    set plans {}
    foreach cell $cells {
        if {![dict get $state $cell done]} {
            dict set plans $cell [arc_plan $cell $pass [dict get $state $cell arcs]]
        }
    }
    if {[dict size $plans] == 0} {
        return 0
    }
    set outcomes [session::run_all [plan_jobs $plans "pass $pass"] $limit]

    dict for {cell plan} $plans {
        if {[absorb_session $cell $pass $plan $outcomes state failures]} {
            check_grid $cell $pass $passes state failures
        }
    }
    return 1
}

proc ::soloseed::arc_plan {cell pass arc_states} {
    set points {}
    set arc_number 0
    foreach arc_state $arc_states {
        foreach point [grid::needed [dict get $arc_state index_1] [dict get $arc_state index_2] [dict get $arc_state simulated]] {
            lassign $point slew load
            lappend points [dict create id [llength $points] kind arc arc $arc_number slew $slew load $load]
        }
        incr arc_number
    }
    if {$pass == 1 && [cell_get $cell isolation] ne ""} {
        set first [lindex [cell_get $cell arcs] 0]
        lappend points [dict create id [llength $points] kind clamp \
            slew [lindex [dict get $first index_1] 0] load [lindex [dict get $first index_2] 0]]
    }
    set deck [deck_text $cell $pass $points]
    set expected {}
    foreach point $points {
        set kind [expr {[dict get $point kind] eq "clamp" ? "CLAMP" : "EDGE"}]
        lappend expected [list $kind [dict get $point id] a] [list $kind [dict get $point id] b]
    }
    session_plan $cell "pass $pass" pass$pass $deck $points $expected
}

# uncached sessions with their totals
proc ::soloseed::plan_jobs {plans label} {
    set jobs {}
    dict for {cell plan} $plans {
        if {![dict exists $plan cached]} {
            lappend jobs [list $cell [dict get $plan folder] [llength [dict get $plan points]] "$cell $label"]
        }
    }
    return $jobs
}

# returns 0 when the cell has failed
proc ::soloseed::absorb_session {cell pass plan outcomes stateName failuresName} {
    upvar 1 $stateName state $failuresName failures
    if {[catch {session_markers $cell "pass $pass" $plan $outcomes} markers]} {
        lappend failures [failure_row $cell $pass $plan {*}$markers]
        dict set state $cell done -1
        return 0
    }
    set found [check_markers $markers [dict get $plan expected]]
    if {[catch {absorb $cell $pass $plan $found state} message]} {
        lassign $message point reason
        lappend failures [failure_row $cell $pass $plan $point $reason]
        dict set state $cell done -1
        return 0
    }
    return 1
}

proc ::soloseed::check_grid {cell pass passes stateName failuresName} {
    variable table_figures
    upvar 1 $stateName state $failuresName failures
    set misses_left 0
    set arc_states {}
    foreach arc_state [dict get $state $cell arcs] arc [cell_get $cell arcs] {
        lassign [grid::check [dict get $arc_state index_1] [dict get $arc_state index_2] \
            [dict get $arc_state simulated] $table_figures ::soloseed::refinement_target] misses worst
        dict set arc_state worst $worst
        dict set arc_state passes $pass
        if {[llength $misses] && $pass == $passes} {
            lappend failures [grid_failure $cell $pass $arc $worst]
            dict set state $cell done -1
        } elseif {[llength $misses]} {
            lassign [grid::refine [dict get $arc_state index_1] [dict get $arc_state index_2] $misses] index_1 index_2
            dict set arc_state index_1 $index_1
            dict set arc_state index_2 $index_2
            incr misses_left
        }
        lappend arc_states $arc_state
    }
    dict set state $cell arcs $arc_states
    if {[dict get $state $cell done] == 0 && $misses_left == 0} {
        dict set state $cell done 1
    }
}

proc ::soloseed::grid_failure {cell pass arc worst} {
    list $cell $pass "arc [arc_name $arc]" [format \
        "after %d passes %s at slew %.6g, load %.6g is %.6g against an interpolated %.6g (allowed %.3g)" \
        $pass [dict get $worst figure] [dict get $worst x] [dict get $worst y] \
        [dict get $worst value] [dict get $worst estimate] [dict get $worst allowed]]
}

# a failed cell loses any earlier result
proc ::soloseed::store_results {cells corner state} {
    variable results
    foreach cell $cells {
        if {[dict get $state $cell done] == 1} {
            dict set results $corner $cell [cell_result $cell [dict get $state $cell]]
        } elseif {[dict exists $results $corner $cell]} {
            dict unset results $corner $cell
        }
    }
}

# written even when empty
proc ::soloseed::write_failures {path failures} {
    set rows [list [join {cell pass point reason} \t]]
    foreach failure $failures {
        lappend rows [join $failure \t]
    }
    write_text $path "[join $rows \n]\n"
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "soloseed: failed: [join $failure {, }]"
        }
        fail "run_char: [llength $failures] failure(s), listed in $path"
    }
}

# a session's deck, cache key and folder, and its markers when the cache holds them
proc ::soloseed::session_plan {cell label folder_name deck points expected} {
    variable build
    lassign [model_line] models section
    set key [cache::key $deck $models $section]
    set folder [file normalize [file join $build run [corner_get name] $cell $folder_name]]
    set plan [dict create points $points expected $expected key $key folder $folder]
    set cached [cache::fetch $key $expected]
    if {$cached ne ""} {
        puts "soloseed: cache hit $cell $label ([llength $points] points)"
        dict set plan cached $cached
    } else {
        puts "soloseed: cache miss $cell $label ([llength $points] points)"
        session::prepare $folder $deck
    }
    return $plan
}

# the marker lines of a finished or cached session; an error carries the point and the reason
proc ::soloseed::session_markers {cell label plan outcomes} {
    if {[dict exists $plan cached]} {
        return [dict get $plan cached]
    }
    set run [dict get $outcomes $cell]
    set outcome [session_outcome [dict get $run exit] [dict get $run log] [dict get $plan expected]]
    if {[dict get $outcome status] ne "ok"} {
        return -code error [list [dict get $outcome point] [dict get $outcome reason]]
    }
    cache::store [dict get $plan key] [dict get $outcome markers]
    puts [format "soloseed: %s %s ran in %.1f s" $cell $label [dict get $run seconds]]
    dict get $outcome markers
}

proc ::soloseed::failure_row {cell pass plan point reason} {
    set where "none"
    if {$point ne ""} {
        set where "point $point"
        foreach item [dict get $plan points] {
            if {[dict get $item id] eq $point} {
                switch [dict get $item kind] {
                    arc { set arc [arc_name [lindex [cell_get $cell arcs] [dict get $item arc]]] }
                    constraint { set arc "[dict get $item type] of [dict get [lindex [cell_get $cell constraints] [dict get $item constraint]] to]" }
                    default { set arc [dict get $item kind] }
                }
                set where [format "point %s (%s, slew %.6g, load %.6g)" $point $arc [dict get $item slew] [dict get $item load]]
            }
        }
    }
    list $cell $pass $where $reason
}

# reduced values go into the cell's state, and an error names the point
proc ::soloseed::absorb {cell pass plan found stateName} {
    upvar 1 $stateName state
    set arcs [cell_get $cell arcs]
    set arc_states [dict get $state $cell arcs]
    foreach point [dict get $plan points] {
        set id [dict get $point id]
        set fields [dict create a [dict get $found [list $id a] fields] b [dict get $found [list $id b] fields]]
        if {[dict get $point kind] eq "clamp"} {
            if {[catch {check_clamp $cell $fields} message]} {
                return -code error [list $id $message]
            }
            dict set state $cell clamp [dict create value $message fields $fields]
            continue
        }
        set number [dict get $point arc]
        if {[catch {reduce_arc_point $cell [lindex $arcs $number] $fields} values]} {
            return -code error [list $id $values]
        }
        set arc_state [lindex $arc_states $number]
        dict set arc_state simulated [grid::key [dict get $point slew] [dict get $point load]] $values
        dict incr arc_state points
        lset arc_states $number $arc_state
    }
    dict set state $cell arcs $arc_states
}

proc ::soloseed::cell_result {cell cell_state} {
    variable table_figures
    set arcs {}
    set capacitance {}
    foreach arc [cell_get $cell arcs] arc_state [dict get $cell_state arcs] {
        set index_1 [dict get $arc_state index_1]
        set index_2 [dict get $arc_state index_2]
        set tables {}
        foreach figure $table_figures {
            dict set tables $figure [grid::table $index_1 $index_2 [dict get $arc_state simulated] $figure]
        }
        lappend arcs [dict create index_1 $index_1 index_2 $index_2 tables $tables \
            kit_size [dict get $arc_state kit_size] worst [dict get $arc_state worst] points [dict get $arc_state points]]
        # pin capacitance at the fastest edge and lightest load of the pin's first arc
        set from [dict get $arc from]
        if {![dict exists $capacitance $from]} {
            set first [dict get $arc_state simulated [grid::key [lindex $index_1 0] [lindex $index_2 0]]]
            dict set capacitance $from [list [dict get $first rise_capacitance] [dict get $first fall_capacitance]]
        }
    }
    set constraint_tables {}
    set number 0
    foreach constraint [cell_get $cell constraints] {
        lappend constraint_tables [dict create index_1 [dict get $constraint index_1] index_2 [dict get $constraint index_2] \
            tables [constraints::tables $constraint [dict get $cell_state constraints $number]]]
        incr number
    }
    dict create arcs $arcs capacitance $capacitance clamp [dict get $cell_state clamp] constraints $constraint_tables
}

# setup, hold and pulse width of the cells whose arcs converged, one bisection session per cell
proc ::soloseed::constraint_pass {cells stateName failuresName corner jobs} {
    variable build
    upvar 1 $stateName state $failuresName failures
    set plans [constraint_plans $cells state failures]
    set runs {}
    dict for {cell plan} $plans {
        if {![dict exists $plan cached]} {
            lappend runs [list $cell [dict get $plan folder]]
        }
    }
    set outcomes [session::run_all $runs $jobs]

    set rows {}
    dict for {cell plan} $plans {
        lappend rows {*}[constraint_rows $cell $plan $outcomes state failures]
    }
    if {[dict size $plans]} {
        set header [join {cell type related_slew constrained_slew edge value resolution} \t]
        write_text [file join $build char $corner constraints.tsv] "[join [concat [list $header] $rows] \n]\n"
    }
}

proc ::soloseed::constraint_plans {cells stateName failuresName} {
    upvar 1 $stateName state $failuresName failures
    set plans {}
    foreach cell $cells {
        if {[dict get $state $cell done] != 1 || [llength [cell_get $cell constraints]] == 0} {
            continue
        }
        if {[catch {constraints::points $cell [dict get $state $cell arcs] 0} points]} {
            lappend failures [list $cell constraints none $points]
            dict set state $cell done -1
            continue
        }
        set expected {}
        foreach point $points {
            lappend expected [list BISECT [dict get $point id] rise] [list BISECT [dict get $point id] fall]
        }
        dict set plans $cell [session_plan $cell constraints constraints [deck_text $cell constraints $points] $points $expected]
    }
    return $plans
}

# returns the rows of constraints.tsv
proc ::soloseed::constraint_rows {cell plan outcomes stateName failuresName} {
    upvar 1 $stateName state $failuresName failures
    if {[catch {session_markers $cell constraints $plan $outcomes} markers]} {
        lappend failures [failure_row $cell constraints $plan {*}$markers]
        dict set state $cell done -1
        return {}
    }
    set found [check_markers $markers [dict get $plan expected]]
    set rows {}
    foreach point [dict get $plan points] {
        if {[catch {constraints::reduce $point $found} values]} {
            lappend failures [failure_row $cell constraints $plan [dict get $point id] $values]
            dict set state $cell done -1
            continue
        }
        set constrained [expr {[dict get $point type] eq "min_pulse_width" ? {} : [dict get $point constrained]}]
        dict set state $cell constraints [dict get $point constraint] [list [dict get $point related] $constrained] $values
        foreach edge {rise fall} {
            lappend rows [join [list $cell [dict get $point type] [dict get $point related] [dict get $point constrained] \
                $edge [format %.6g [dict get $values $edge]] [format %.6g [dict get $values ${edge}_resolution]]] \t]
        }
    }
    return $rows
}

proc ::soloseed::result_get {corner cell} {
    variable results
    if {![dict exists $results $corner $cell]} {
        fail "no characterisation of $cell at $corner"
    }
    dict get $results $corner $cell
}

proc ::soloseed::write_summary {path cells state seconds} {
    set rows [list [join {cell arc kit_grid grid points passes worst_figure worst_error_of_allowed} \t]]
    foreach cell $cells {
        foreach arc [cell_get $cell arcs] arc_state [dict get $state $cell arcs] {
            set worst [dict get $arc_state worst]
            lappend rows [join [list $cell [arc_name $arc] [join [dict get $arc_state kit_size] x] \
                "[llength [dict get $arc_state index_1]]x[llength [dict get $arc_state index_2]]" \
                [dict get $arc_state points] [dict get $arc_state passes] \
                [expr {[dict exists $worst figure] ? [dict get $worst figure] : "-"}] \
                [expr {[dict exists $worst ratio] ? [format %.3f [dict get $worst ratio]] : "-"}]] \t]
        }
    }
    lappend rows "# seconds\t[format %.1f $seconds]"
    write_text $path "[join $rows \n]\n"
}
