namespace eval ::soloseed::power_check {
    # the second simulation of energy, its share and floor in joules
    variable energy_share 0.02
    variable energy_floor 0.5e-15
    # leakage of a state solved again in this check's own deck, its share and floor in watts. The floor lies
    # below half of every power-pin value written above 1 fW (the smallest is 0.0021 pW, the input rail of both
    # level shifters at ff_n40C_1v95_lv1v20), so a halved current fails in every such state checked. It does not
    # below that: the decaps' currents lie under the resolution of 1e-16 A and are written as 0, and the n-well
    # pins of the clock inverters with A low, whose PMOS sit at their n-well's potential, read a few fW or less.
    #
    # The state is an operating point at the leakage gmin with a current tolerance of 1e-16 A, and ngspice's
    # 1 pA comes back after it. A transient that held the state and took its mean supply current, as the check
    # first did, carries a current of its own at the fA level: the n-well of lpflow_clkinvkapwr_16 at
    # ss_150C_1v60 with A low read -5.07e-15 A over 10 us, -1.25e-15 A over 100 us and -8.6e-16 A over 1 ms,
    # where operating points at a gmin of 1e-14, 1e-15 and 1e-16 S gave -2.85e-15, -2.77e-15 and -2.85e-15 A.
    # At ngspice's 1 pA an operating point solved after the energy points of the session may also sit anywhere
    # within it (lpflow_clkinvkapwr_2 with A low read +1.13e-13 A on KAPWR where -8.40e-14 A is its value).
    variable state_abstol 1e-16
    variable deck_abstol 1e-12
    variable leakage_share 0.10
    variable leakage_floor 0.5e-15
    # the output rail's raw energy between the two largest loads against (C2 - C1) V squared
    variable slope_share 0.05
    # the written energy's growth between the same loads, as a share of (C2 - C1) V squared
    variable growth_share 0.10
    # the longer window of the second simulation, as a multiple of the characterisation's
    variable window_factor 2.0
}

# the written power of each cell: leakage states, output groups by related pin and input groups
proc ::soloseed::power_check::written {library} {
    set cells {}
    dict for {cell facts} [dict get $library cells] {
        set outputs {}
        set inputs {}
        dict for {pin pin_facts} [dict get $facts pins] {
            foreach group [dict get $pin_facts internal_power] {
                if {[dict get $group related_pin] ne ""} {
                    dict lappend outputs "$pin [dict get $group related_pin]" $group
                } else {
                    dict lappend inputs "$pin [dict get $group when]" $group
                }
            }
        }
        dict set cells $cell [dict create leakage [dict get $facts leakage] outputs $outputs inputs $inputs]
    }
    return $cells
}

# a group's table at a grid point, or an error naming the point
proc ::soloseed::power_check::table_at {group figure row {column {}}} {
    if {![dict exists $group tables $figure]} {
        ::soloseed::fail "internal_power of [dict get $group related_pg_pin] has no $figure"
    }
    set table [dict get $group tables $figure]
    set values [dict get $table values]
    if {$column eq ""} {
        set value [lindex $values $row]
    } else {
        set value [lindex $values $row $column]
    }
    if {![::soloseed::is_number $value]} {
        ::soloseed::fail "internal_power of [dict get $group related_pg_pin] has no $figure value at row $row, column $column"
    }
    return $value
}

# pass or fail of a simulated and written pair against a share and a floor
proc ::soloseed::power_check::within {written simulated share floor} {
    expr {abs($written - $simulated) <= max($share * abs($simulated), $floor)}
}

# the middle grid point of an arc's written tables, and for the slope rows the first slew at the two largest loads
proc ::soloseed::power_check::arc_points {cell arc number group id} {
    set table [dict get $group tables rise_power]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    if {[llength $index_1] < 1 || [llength $index_2] < 2} {
        ::soloseed::fail "$cell [::soloseed::arc_name $arc]: the energy tables have no two loads"
    }
    set row [expr {[llength $index_1] / 2}]
    set column [expr {[llength $index_2] / 2}]
    set points [list [dict create id $id kind energy arc $number row $row column $column \
        slew [lindex $index_1 $row] load [lindex $index_2 $column]]]
    foreach column [list [expr {[llength $index_2] - 2}] [expr {[llength $index_2] - 1}]] {
        lappend points [dict create id [incr id] kind slope arc $number row 0 column $column \
            slew [lindex $index_1 0] load [lindex $index_2 $column]]
    }
    return $points
}

# the written when of a leakage state as the state that characterisation solved
proc ::soloseed::power_check::leakage_state {cell when} {
    foreach state [::soloseed::power::leakage_states $cell] {
        if {[::soloseed::power::state_when $cell $state] eq $when} {
            return $state
        }
    }
    ::soloseed::fail "$cell: leakage state '$when' is no state of the cell"
}

# the group of the smallest power-pin leakage among the states that need no stored value, or with sense
# greatest, of the largest
proc ::soloseed::power_check::smallest_state {cell groups {sense least}} {
    set best {}
    foreach group $groups {
        set state [leakage_state $cell [dict get $group when]]
        if {[dict get $state held] ne ""} {
            continue
        }
        if {![::soloseed::is_number [dict get $group value]]} {
            ::soloseed::fail "$cell: leakage of [dict get $group related_pg_pin] in [dict get $group when] is '[dict get $group value]'"
        }
        if {$best eq "" || ($sense eq "least" && [dict get $group value] < [dict get $best value])
                || ($sense eq "greatest" && [dict get $group value] > [dict get $best value])} {
            set best $group
        }
    }
    if {$best eq ""} {
        ::soloseed::fail "$cell: no written leakage state needs no stored value"
    }
    return $best
}

# the written leakage as a list of when and each power pin's value, as characterisation keeps it
proc ::soloseed::power_check::leakage_list {groups} {
    set values {}
    foreach group $groups {
        dict set values [dict get $group when] [dict get $group related_pg_pin] [dict get $group value]
    }
    set list {}
    dict for {when pins} $values {
        lappend list [dict create when $when values $pins]
    }
    return $list
}

# the points of one cell: an energy point and two slope points per arc, one input state, one leakage state
proc ::soloseed::power_check::cell_points {cell written} {
    set points {}
    set number 0
    foreach arc [::soloseed::cell_get $cell arcs] {
        set key "[dict get $arc to] [dict get $arc from]"
        if {![dict exists $written outputs $key]} {
            ::soloseed::fail "$cell [::soloseed::arc_name $arc]: no internal_power group"
        }
        lappend points {*}[arc_points $cell $arc $number [lindex [dict get $written outputs $key] 0] [llength $points]]
        incr number
    }
    set states [::soloseed::power::input_states $cell]
    if {[llength $states]} {
        set state [lindex $states 0]
        set key "[dict get $state pin] [dict get $state when]"
        if {![dict exists $written inputs $key]} {
            ::soloseed::fail "$cell: input [dict get $state pin] has no internal_power group when [dict get $state when]"
        }
        set index [dict get [lindex [dict get $written inputs $key] 0] tables rise_power index_1]
        set row [expr {[llength $index] / 2}]
        lappend points [dict create id [llength $points] kind input input 0 row $row slew [lindex $index $row] \
            load [::soloseed::power::input_load $cell]]
    }
    # the smallest state, and the largest, which on the bleeder is the bleed current that is its function
    set smallest [dict get [smallest_state $cell [dict get $written leakage]] when]
    set largest [dict get [smallest_state $cell [dict get $written leakage] greatest] when]
    foreach when [lsort -unique [list $smallest $largest]] {
        lappend points [dict create id [llength $points] kind state when $when state [leakage_state $cell $when]]
    }
    return $points
}

# each edge of an arc point with its window stretched; a clock arc opens the latch on a stored 0, then on a 1
proc ::soloseed::power_check::arc_edges {cell arc point} {
    variable window_factor
    set edges {}
    if {[dict get $arc type] eq "rising_edge"} {
        set plan [::soloseed::latch::plan $cell $point]
        set plan [::soloseed::power::stretch $plan [dict get $plan open] $window_factor]
        foreach {edge old new} {a 0 1 b 1 0} {
            dict set edges $edge [dict create plan $plan from [dict get $plan open] until [dict get $plan stop] \
                setup [join [::soloseed::latch::sources $cell $plan $old $new 1] \n]]
        }
        return $edges
    }
    foreach edge {a b} {
        set plan [::soloseed::edge_plan $cell $point $edge]
        set plan [::soloseed::power::stretch $plan [dict get $plan t1] $window_factor]
        dict set edges $edge [dict create plan $plan from [dict get $plan t1] until [dict get $plan stop] \
            setup [::soloseed::source_setup $cell [dict get $arc from] [dict get $arc when] $plan $edge]]
    }
    return $edges
}

# a cell without outputs has no load and no level to watch
proc ::soloseed::power_check::energy_text {cell point edges} {
    if {[llength [::soloseed::power::outputs $cell]] == 0} {
        set state [lindex [::soloseed::power::input_states $cell] [dict get $point input]]
        set map [list @ID@ [dict get $point id] @FROM@ [dict get $state pin]]
        set template power_point_bare
    } else {
        set map [list @ID@ [dict get $point id] @TO@ [::soloseed::power::output_pin $cell] \
            @LOAD@ [::soloseed::si [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}]]]
        set template power_point
    }
    dict for {edge facts} $edges {
        set upper [string toupper $edge]
        set plan [dict get $facts plan]
        set until [::soloseed::si [dict get $facts until]]
        lassign [::soloseed::power::window_measures $cell [::soloseed::si [dict get $facts from]] $until] lines fields
        lappend map @SETUP_$upper@ [dict get $facts setup] @TSTEP_$upper@ [::soloseed::si [dict get $plan tstep]] \
            @TRUN_$upper@ [::soloseed::si [dict get $plan run]] @TMAX_$upper@ [::soloseed::si [dict get $plan tmax]] \
            @FROM_$upper@ [::soloseed::si [dict get $facts from]] \
            @UNTIL_$upper@ $until @ENERGY_$upper@ $lines @ENERGY_FIELDS_$upper@ $fields
    }
    string map $map [::soloseed::deck_template $template]
}

# the state's operating point at the leakage gmin, with each source's current and each output's level
proc ::soloseed::power_check::state_text {cell point} {
    variable state_abstol
    variable deck_abstol
    set lines {}
    dict for {pin value} [dict get $point state inputs] {
        set level [::soloseed::si [::soloseed::held_level $cell $pin $value]]
        lappend lines "alter @vpin_$pin\[pwl\] = \[ 0 $level 1 $level \]"
    }
    set fields [lmap output [::soloseed::power::outputs $cell] {string cat "level_$output=\$&v($output)"}]
    foreach pin [dict keys [::soloseed::power::sources $cell]] {
        lappend fields "i_$pin=\$&vrail_$pin#branch"
    }
    string map [list @ID@ [dict get $point id] @LEAKAGE_GMIN@ $::soloseed::power::leakage_gmin \
        @DECK_GMIN@ $::soloseed::power::deck_gmin @LEAKAGE_ABSTOL@ $state_abstol @DECK_ABSTOL@ $deck_abstol \
        @SETUP@ [join $lines \n] @FIELDS@ [join $fields " "]] [::soloseed::deck_template leakage_state]
}

proc ::soloseed::power_check::point_text {cell point} {
    variable window_factor
    switch [dict get $point kind] {
        energy - slope {
            set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
            energy_text $cell $point [arc_edges $cell $arc $point]
        }
        input {
            set state [lindex [::soloseed::power::input_states $cell] [dict get $point input]]
            energy_text $cell $point [::soloseed::power::input_edges $cell $state $point $window_factor]
        }
        state { state_text $cell $point }
    }
}

proc ::soloseed::power_check::deck {cell points} {
    lassign [::soloseed::model_line] models section
    string map [concat [::soloseed::circuit_map $cell] [list @PASS@ "power check" @MODELS@ $models @SECTION@ $section \
        @NODESETS@ {} @SUBCKT@ [::soloseed::cell_get $cell subckt text] \
        @POINTS@ [join [lmap point $points {point_text $cell $point}] \n] @COUNT@ [llength $points]]] \
        [::soloseed::deck_template cell]
}

proc ::soloseed::power_check::expected {cell points} {
    set kind [expr {[llength [::soloseed::power::outputs $cell]] ? "ENERGY" : "PIN"}]
    set expected {}
    foreach point $points {
        if {[dict get $point kind] eq "state"} {
            lappend expected [list STATE [dict get $point id] op]
        } else {
            lappend expected [list $kind [dict get $point id] a] [list $kind [dict get $point id] b]
        }
    }
    return $expected
}

# the name of an input state in the rows, with its when unless it is the cell's only input
proc ::soloseed::power_check::input_item {state} {
    set item "input [dict get $state pin]"
    expr {[dict get $state when] eq "" ? $item : "$item when [dict get $state when]"}
}

# each output of the cell must sit at the state's value
proc ::soloseed::power_check::check_state {cell point fields} {
    foreach output [::soloseed::power::outputs $cell] {
        if {![dict exists $fields level_$output] || ![::soloseed::is_number [dict get $fields level_$output]]} {
            ::soloseed::fail "$cell: the leakage state [dict get $point when] has no level of $output"
        }
        set value [dict get [::soloseed::power::expected_outputs $cell [dict get $point state]] $output]
        if {![::soloseed::settled [dict get $fields level_$output] [::soloseed::pin_swing $cell $output] $value]} {
            ::soloseed::fail "$cell: $output is at [dict get $fields level_$output] V in state [dict get $point when]"
        }
    }
}

# one row per compared figure: cell, item, pin, the figure, what it is held against, the allowed difference
proc ::soloseed::power_check::row {cell item pin written simulated allowed} {
    dict create cell $cell item $item pin $pin written $written simulated $simulated allowed $allowed \
        pass [expr {abs($written - $simulated) <= $allowed}]
}

proc ::soloseed::power_check::group_for {groups rail} {
    foreach group $groups {
        if {[dict get $group related_pg_pin] eq $rail} {
            return $group
        }
    }
    ::soloseed::fail "no internal_power group of $rail"
}

# each power pin's rise and fall energy at the point against the written tables
proc ::soloseed::power_check::energy_rows {cell point groups simulated item} {
    variable energy_share
    variable energy_floor
    set floor [expr {$energy_floor / [::soloseed::power::energy_unit]}]
    set rows {}
    foreach edge {rise fall} {
        dict for {rail value} [dict get $simulated $edge] {
            set group [group_for $groups $rail]
            if {[dict get $point kind] eq "input"} {
                set written [table_at $group ${edge}_power [dict get $point row]]
            } else {
                set written [table_at $group ${edge}_power [dict get $point row] [dict get $point column]]
            }
            lappend rows [row $cell "$item ${edge}_power" $rail $written $value \
                [expr {max($energy_share * abs($value), $floor)}]]
        }
    }
    return $rows
}

# the output rail's raw rising energy between the two largest loads against (C2 - C1) V squared, and the
# written energy's growth between them on every power pin
proc ::soloseed::power_check::slope_rows {cell arc groups low high} {
    variable slope_share
    variable growth_share
    set output [dict get $arc to]
    set rail [dict get [::soloseed::cell_get $cell pins] $output power]
    lassign [::soloseed::pin_swing $cell $output] ground level
    set unit [::soloseed::power::energy_unit]
    set capacitance [::soloseed::header_get units capacitance]
    set step [expr {([dict get $high load] - [dict get $low load]) * $capacitance * ($level - $ground) * $level / $unit}]
    set raw [expr {[dict get $high raw rise $rail] - [dict get $low raw rise $rail]}]
    set name [::soloseed::arc_name $arc]
    set rows [list [row $cell "$name raw rising energy step" $rail $raw $step [expr {$slope_share * $step}]]]
    foreach group $groups {
        set growth [expr {[table_at $group rise_power 0 [dict get $high column]] - [table_at $group rise_power 0 [dict get $low column]]}]
        lappend rows [row $cell "$name written rise_power step" [dict get $group related_pg_pin] $growth 0.0 \
            [expr {$growth_share * $step}]]
    }
    return $rows
}

proc ::soloseed::power_check::leakage_rows {cell point groups fields} {
    variable leakage_share
    variable leakage_floor
    set unit [::soloseed::power::leakage_unit]
    set simulated [dict create {*}[concat {*}[lmap pin [::soloseed::power::power_pins $cell] {list $pin 0.0}]]]
    dict for {pin source} [::soloseed::power::sources $cell] {
        if {![dict exists $fields i_$pin] || ![::soloseed::is_number [dict get $fields i_$pin]]} {
            ::soloseed::fail "$cell: the leakage state has no current of $pin"
        }
        set owner [dict get $source owner]
        dict set simulated $owner [expr {[dict get $simulated $owner] - [dict get $source volts] * [dict get $fields i_$pin] / $unit}]
    }
    set rows {}
    dict for {rail value} $simulated {
        set written {}
        foreach group $groups {
            if {[dict get $group when] eq [dict get $point when] && [dict get $group related_pg_pin] eq $rail} {
                set written [dict get $group value]
            }
        }
        if {$written eq ""} {
            ::soloseed::fail "$cell: no leakage_power of $rail when [dict get $point when]"
        }
        lappend rows [row $cell "leakage [dict get $point when]" $rail $written $value \
            [expr {max($leakage_share * abs($value), $leakage_floor / $unit)}]]
    }
    return $rows
}

# every row of one cell from its session's markers
# the energies take the leakage of each edge's states from the written library, whose own figures the state rows
# compare; a wrong leakage there moves the energy by an amount that grows with the window, which is longer here
proc ::soloseed::power_check::cell_rows {cell points written found} {
    set rows {}
    set slopes {}
    set leakage [leakage_list [dict get $written leakage]]
    set capacitance [::soloseed::header_get units capacitance]
    foreach point $points {
        set id [dict get $point id]
        switch [dict get $point kind] {
            state {
                set fields [dict get $found [list $id op] fields]
                check_state $cell $point $fields
                lappend rows {*}[leakage_rows $cell $point [dict get $written leakage] $fields]
            }
            input {
                set state [lindex [::soloseed::power::input_states $cell] [dict get $point input]]
                set edges [dict create a [dict get $found [list $id a] fields] b [dict get $found [list $id b] fields]]
                set simulated [::soloseed::power::input_energy $cell $point $edges $leakage]
                set groups [dict get $written inputs "[dict get $state pin] [dict get $state when]"]
                lappend rows {*}[energy_rows $cell $point $groups $simulated [input_item $state]]
            }
            default {
                set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
                set edges [dict create a [dict get $found [list $id a] fields] b [dict get $found [list $id b] fields]]
                set groups [dict get $written outputs "[dict get $arc to] [dict get $arc from]"]
                if {[dict get $point kind] eq "energy"} {
                    set load [expr {[dict get $point load] * $capacitance}]
                    lappend rows {*}[energy_rows $cell $point $groups [::soloseed::power::arc_energy $cell $arc $edges \
                        $load $leakage [dict get $point slew]] [::soloseed::arc_name $arc]]
                } else {
                    dict lappend slopes [dict get $point arc] [dict merge $point [dict create raw \
                        [::soloseed::power::arc_energy $cell $arc $edges 0 $leakage [dict get $point slew]]]]
                }
            }
        }
    }
    dict for {number pair} $slopes {
        set arc [lindex [::soloseed::cell_get $cell arcs] $number]
        lappend rows {*}[slope_rows $cell $arc [dict get $written outputs "[dict get $arc to] [dict get $arc from]"] {*}$pair]
    }
    return $rows
}

proc ::soloseed::check_power {library args} {
    set options [parse_options check_power {-jobs 1 -build build -sta true} $args]
    set limit [dict get $options -jobs]
    if {![string is integer -strict $limit] || $limit < 1} {
        fail "check_power: -jobs must be a positive integer"
    }
    set written [power_check::written [liberty::read_library $library]]
    set plans {}
    set jobs {}
    dict for {cell facts} $written {
        dict set plans $cell [power_check::cell_points $cell $facts]
        set folder [file normalize [file join [dict get $options -build] power [corner_get name] $cell]]
        session::prepare $folder [power_check::deck $cell [dict get $plans $cell]]
        lappend jobs [list $cell $folder]
    }
    set outcomes [session::run_all $jobs $limit]
    set rows [power_check::simulated_rows $plans $written $outcomes]
    power_check::print_rows $rows
    set misses [power_check::print_misses $rows]
    if {[string is true [dict get $options -sta]]} {
        power_sta::check $library -build [dict get $options -build]
    }
    if {$misses} {
        fail "check_power: $misses figure(s) of $library miss their bound"
    }
    puts "soloseed: power of $library agrees with its second simulation in [llength $rows] figure(s)"
    return $rows
}

proc ::soloseed::power_check::simulated_rows {plans written outcomes} {
    set rows {}
    dict for {cell points} $plans {
        set run [dict get $outcomes $cell]
        set expected [expected $cell $points]
        set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
        if {[dict get $outcome status] ne "ok"} {
            ::soloseed::fail "check_power: $cell: the session failed at point [dict get $outcome point]: [dict get $outcome reason]"
        }
        puts [format "soloseed: power of %s simulated in %.1f s" $cell [dict get $run seconds]]
        set found [::soloseed::check_markers [dict get $outcome markers] $expected]
        lappend rows {*}[cell_rows $cell $points [dict get $written $cell] $found]
    }
    return $rows
}

proc ::soloseed::power_check::print_rows {rows} {
    foreach row $rows {
        puts [format "soloseed: power %s %s %s: %.6g against %.6g, allowed difference %.3g, %s" \
            [dict get $row cell] [dict get $row item] [dict get $row pin] [dict get $row written] \
            [dict get $row simulated] [dict get $row allowed] [expr {[dict get $row pass] ? "passes" : "MISSES"}]]
    }
}

# the misses on stderr, returning their count
proc ::soloseed::power_check::print_misses {rows} {
    set count 0
    foreach row $rows {
        if {![dict get $row pass]} {
            puts stderr [format "soloseed: check_power misses: %s %s %s: %.6g against %.6g, allowed difference %.3g" \
                [dict get $row cell] [dict get $row item] [dict get $row pin] [dict get $row written] \
                [dict get $row simulated] [dict get $row allowed]]
            incr count
        }
    }
    return $count
}
