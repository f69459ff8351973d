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
        if {[llength [cell_get $cell arcs]] == 0 && [llength [power::outputs $cell]]} {
            fail "run_char: cell $cell has outputs and no arcs"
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
                simulated {} energy {} kit_size [list [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]] \
                worst {} points 0 passes 0]
        }
        dict set state $cell [dict create arcs $arcs clamp {} clamp_off {} constraints {} done 0 leakage {} inputs {}]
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
    set points [expr {$pass == 1 ? [power::leakage_points $cell 0] : {}}]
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
        set clamp [dict create kind clamp slew [lindex [dict get $first index_1] 0] load [lindex [dict get $first index_2] 0]]
        lappend points [dict merge $clamp [dict create id [llength $points]]]
        set off [clamp_off_rail $cell]
        if {$off ne ""} {
            lappend points [dict merge $clamp [dict create id [llength $points] off $off]]
        }
    }
    if {$pass == 1} {
        lappend points {*}[power::input_points $cell [llength $points]]
    }
    set deck [deck_text $cell $pass $points]
    set expected {}
    foreach point $points {
        switch [dict get $point kind] {
            leakage { lappend expected [list LEAK [dict get $point id] op] }
            default {
                set kind [dict get {arc EDGE clamp CLAMP input INPUT} [dict get $point kind]]
                if {$kind eq "INPUT" && [llength [power::outputs $cell]] == 0} {
                    set kind PIN
                }
                lappend expected [list $kind [dict get $point id] a] [list $kind [dict get $point id] b]
            }
        }
    }
    set plan [session_plan $cell "pass $pass" pass$pass $deck $points $expected]
    if {$pass == 1} {
        dict set plan held [held_plan $cell]
    }
    return $plan
}

# the latch's held leakage states, solved from a nodeset in a session of their own
proc ::soloseed::held_plan {cell} {
    set points [power::leakage_points $cell 1]
    if {[llength $points] == 0} {
        return {}
    }
    set expected [lmap point $points {list LEAK [dict get $point id] op}]
    session_plan $cell "held states" held [deck_text $cell held $points] $points $expected
}

# uncached sessions with their totals
proc ::soloseed::plan_jobs {plans label} {
    set jobs {}
    dict for {cell plan} $plans {
        if {![dict exists $plan cached]} {
            lappend jobs [list $cell [dict get $plan folder] [llength [dict get $plan points]] "$cell $label"]
        }
        if {[dict exists $plan held] && [dict get $plan held] ne "" && ![dict exists $plan held cached]} {
            lappend jobs [list "$cell held" [dict get $plan held folder] [llength [dict get $plan held points]] "$cell held states"]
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
    if {[dict exists $plan held] && [dict get $plan held] ne ""
            && [catch {absorb_held $cell $pass [dict get $plan held] $outcomes state} message]} {
        lassign $message point reason
        lappend failures [failure_row $cell "held states" [dict get $plan held] $point $reason]
        dict set state $cell done -1
        return 0
    }
    return 1
}

proc ::soloseed::absorb_held {cell pass plan outcomes stateName} {
    upvar 1 $stateName state
    set markers [session_markers $cell "held states" $plan $outcomes "$cell held"]
    absorb $cell $pass $plan [check_markers $markers [dict get $plan expected]] state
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
proc ::soloseed::session_markers {cell label plan outcomes {job {}}} {
    if {[dict exists $plan cached]} {
        return [dict get $plan cached]
    }
    set run [dict get $outcomes [expr {$job eq "" ? $cell : $job}]]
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
                    leakage {
                        set where "point $point (leakage, [power::state_when $cell [dict get $item state]])"
                        continue
                    }
                    input { set arc "energy of [dict get [lindex [power::input_states $cell] [dict get $item input]] pin]" }
                    clamp { set arc [expr {[dict exists $item off] ? "clamp with [dict get $item off] off" : "clamp"}] }
                    default { set arc [dict get $item kind] }
                }
                set where [format "point %s (%s, slew %.6g, load %.6g)" $point $arc [dict get $item slew] [dict get $item load]]
            }
        }
    }
    list $cell $pass $where $reason
}

# reduced values go into the cell's state, and an error names the point; leakage states come last, so a fault
# that also moves an output in a leakage state is named by its own check first
proc ::soloseed::absorb {cell pass plan found stateName} {
    upvar 1 $stateName state
    set points [dict get $plan points]
    set ordered [concat [lmap point $points {expr {[dict get $point kind] ne "leakage" ? $point : [continue]}}] \
        [lmap point $points {expr {[dict get $point kind] eq "leakage" ? $point : [continue]}}]]
    foreach point $ordered {
        set id [dict get $point id]
        if {[catch {absorb_point $cell $pass $point $found state} message]} {
            return -code error [list $id $message]
        }
    }
}

proc ::soloseed::absorb_point {cell pass point found stateName} {
    upvar 1 $stateName state
    set id [dict get $point id]
    switch [dict get $point kind] {
        leakage {
            set values [power::reduce_leakage $cell [dict get $point state] [dict get $found [list $id op] fields]]
            set leakage [dict get $state $cell leakage]
            lappend leakage [dict create when [power::state_when $cell [dict get $point state]] values $values]
            dict set state $cell leakage $leakage
            return
        }
    }
    set fields [dict create a [dict get $found [list $id a] fields] b [dict get $found [list $id b] fields]]
    switch [dict get $point kind] {
        input {
            dict set state $cell inputs [dict get $point input] [grid::key [dict get $point slew] 0] \
                [dict create point $point edges [power::check_input $cell $point $fields]]
        }
        clamp {
            set key [expr {[dict exists $point off] ? "clamp_off" : "clamp"}]
            dict set state $cell $key [dict create value [check_clamp $cell $fields] fields $fields]
        }
        arc {
            absorb_arc_point $cell $pass $point $fields state
        }
    }
}

proc ::soloseed::absorb_arc_point {cell pass point fields stateName} {
    upvar 1 $stateName state
    set number [dict get $point arc]
    set arc [lindex [cell_get $cell arcs] $number]
    set values [reduce_arc_point $cell $arc $fields]
    set arc_states [dict get $state $cell arcs]
    set arc_state [lindex $arc_states $number]
    set key [grid::key [dict get $point slew] [dict get $point load]]
    if {$pass == 1} {
        set load [expr {[dict get $point load] * [header_get units capacitance]}]
        dict set arc_state energy $key [dict create edges $fields load $load slew [dict get $point slew]]
    }
    dict set arc_state simulated $key $values
    dict incr arc_state points
    lset arc_states $number $arc_state
    dict set state $cell arcs $arc_states
}

# energies need the leakage of every state, the latch's held ones included, so they are reduced here
proc ::soloseed::cell_energies {cell cell_state} {
    set leakage [dict get $cell_state leakage]
    set arc_states {}
    foreach arc [cell_get $cell arcs] arc_state [dict get $cell_state arcs] {
        dict set arc_state energy [dict map {key raw} [dict get $arc_state energy] {
            power::arc_energy $cell $arc [dict get $raw edges] [dict get $raw load] $leakage [dict get $raw slew]
        }]
        lappend arc_states $arc_state
    }
    dict set cell_state arcs $arc_states
    dict set cell_state inputs [dict map {number points} [dict get $cell_state inputs] {
        dict map {key raw} $points {
            power::input_energy $cell [dict get $raw point] [dict get $raw edges] $leakage
        }
    }]
    return $cell_state
}

# the capacitance of an input that starts no arc, from the fastest input point of its first input state
proc ::soloseed::input_capacitance {cell inputs pin} {
    set number 0
    foreach state [power::input_states $cell] {
        if {[dict get $state pin] eq $pin && [dict exists $inputs $number]} {
            set key [grid::key [lindex [power::input_index $cell $pin] 0] 0]
            return [power::input_capacitance $cell $pin [dict get $inputs $number $key edges]]
        }
        incr number
    }
    fail "$cell: input $pin starts no arc and has no input point, so its capacitance is unmeasured"
}

proc ::soloseed::cell_result {cell cell_state} {
    variable table_figures
    set raw_inputs [dict get $cell_state inputs]
    set cell_state [cell_energies $cell $cell_state]
    set arcs {}
    set capacitance {}
    foreach arc [cell_get $cell arcs] arc_state [dict get $cell_state arcs] {
        set index_1 [dict get $arc_state index_1]
        set index_2 [dict get $arc_state index_2]
        set tables {}
        foreach figure $table_figures {
            dict set tables $figure [grid::table $index_1 $index_2 [dict get $arc_state simulated] $figure]
        }
        lappend arcs [dict create index_1 $index_1 index_2 $index_2 tables $tables power [power::arc_tables $cell $arc $arc_state] \
            kit_size [dict get $arc_state kit_size] worst [dict get $arc_state worst] points [dict get $arc_state points]]
        # pin capacitance at the fastest edge and lightest load of the pin's first arc
        set from [dict get $arc from]
        if {![dict exists $capacitance $from]} {
            set first [dict get $arc_state simulated [grid::key [lindex $index_1 0] [lindex $index_2 0]]]
            dict set capacitance $from [list [dict get $first rise_capacitance] [dict get $first fall_capacitance]]
        }
    }
    # on a cell without outputs the input points measure the input's charge; elsewhere a pin that starts no
    # arc has no capacitance written
    dict for {pin facts} [cell_get $cell pins] {
        if {[dict get $facts direction] eq "input" && ![dict exists $capacitance $pin] && [llength [power::outputs $cell]] == 0} {
            dict set capacitance $pin [input_capacitance $cell $raw_inputs $pin]
        }
    }
    set constraint_tables {}
    set number 0
    foreach constraint [cell_get $cell constraints] {
        lappend constraint_tables [dict create index_1 [dict get $constraint index_1] index_2 [dict get $constraint index_2] \
            tables [constraints::tables $constraint [dict get $cell_state constraints $number]]]
        incr number
    }
    dict create arcs $arcs capacitance $capacitance clamp [dict get $cell_state clamp] \
        clamp_off [dict get $cell_state clamp_off] constraints $constraint_tables \
        leakage [dict get $cell_state leakage] input_power [power::input_tables $cell [dict get $cell_state inputs]]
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
