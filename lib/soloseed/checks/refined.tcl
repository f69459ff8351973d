namespace eval ::soloseed::refined {
    # time left between closing the latch, moving its data and opening it again, in seconds
    variable gap 1e-9
}

# an index value that refinement added to the kit's, or else the middle one, and which it was
proc ::soloseed::refined::pick {kit_index index} {
    foreach value $index {
        if {![::soloseed::grid::on_index $kit_index $value]} {
            return [list $value refined]
        }
    }
    list [lindex $index [expr {[llength $index] / 2}]] kit
}

proc ::soloseed::refined::kit_index {cell pin related axis} {
    set values {}
    foreach grid [::soloseed::kit_grids [::soloseed::cell_get $cell kit_cell]] {
        if {[dict get $grid pin] eq $pin && [dict get $grid related_pin] eq $related
                && [dict get $grid table] in {cell_rise cell_fall rise_transition fall_transition}} {
            lappend values {*}[dict get $grid $axis]
        }
    }
    lsort -real -unique $values
}

proc ::soloseed::refined::defined_arc {cell from to} {
    foreach arc [::soloseed::cell_get $cell arcs] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to} {
            return $arc
        }
    }
    ::soloseed::fail "$cell: the written arc $from to $to is not defined in the flow"
}

# the written value of each figure at the point, which every table's index must hold
proc ::soloseed::refined::written_values {cell pin arc slew load} {
    set related [dict get $arc related_pin]
    set values {}
    foreach figure {cell_rise cell_fall rise_transition fall_transition} {
        set found [::soloseed::liberty::grid_value [dict get $arc tables $figure] $slew $load]
        if {$found eq ""} {
            ::soloseed::fail "$cell: table $figure of $related to $pin has another index than cell_rise"
        }
        dict set values $figure [lindex $found 0]
    }
    return $values
}

proc ::soloseed::refined::arc_point {cell pin arc} {
    set related [dict get $arc related_pin]
    foreach figure {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $arc tables $figure]} {
            ::soloseed::fail "$cell: the arc $related to $pin has no $figure table"
        }
    }
    set table [dict get $arc tables cell_rise]
    lassign [pick [kit_index $cell $pin $related index_1] [dict get $table index_1]] slew slew_kind
    lassign [pick [kit_index $cell $pin $related index_2] [dict get $table index_2]] load load_kind
    dict create cell $cell from $related to $pin type [dict get $arc type] sense [dict get $arc sense] \
        slew $slew load $load kind "$slew_kind slew, $load_kind load" values [written_values $cell $pin $arc $slew $load]
}

# one grid point of every written delay arc, with the written values there
proc ::soloseed::refined::points {written} {
    set points {}
    dict for {cell facts} [dict get $written cells] {
        dict for {pin pin_facts} [dict get $facts pins] {
            foreach arc [dict get $pin_facts arcs] {
                set type [dict get $arc type]
                if {[::soloseed::liberty::constraint_type $type]} {
                    continue
                }
                if {$type ni {combinational rising_edge}} {
                    ::soloseed::fail "$cell: the $type arc [dict get $arc related_pin] to $pin has no second simulation here"
                }
                lappend points [arc_point $cell $pin $arc]
            }
        }
    }
    return $points
}

proc ::soloseed::refined::label {point} {
    set label "[dict get $point from] to [dict get $point to]"
    if {[dict get $point type] ne "combinational"} {
        append label " ([dict get $point type])"
    }
    return $label
}

# the cell alone between two ports, its other inputs held as the arc was characterised
proc ::soloseed::refined::netlist {point} {
    set cell [dict get $point cell]
    set arc [defined_arc $cell [dict get $point from] [dict get $point to]]
    set ports [dict create in input out output]
    set connections [dict create [dict get $point from] in [dict get $point to] out]
    set case {}
    dict for {pin state} [dict get $arc when] {
        dict set ports hold_$pin input
        dict set connections $pin hold_$pin
        lappend case hold_$pin $state
    }
    set instance [dict create name dut cell $cell connections $connections line 0]
    list [dict create path "one [dict get $point cell] ([dict get $point from] to [dict get $point to])" \
        module stage ports $ports wires {} instances [list $instance]] $case
}

proc ::soloseed::refined::edges {point} {
    set points {}
    foreach in_edge {rise fall} {
        set out_edge [expr {[dict get $point sense] eq "negative_unate" ? [::soloseed::paths::other_edge $in_edge] : $in_edge}]
        lappend points [dict create id [llength $points] slew [dict get $point slew] in_edge $in_edge \
            out_edge $out_edge load [dict get $point load] expected [dict get $point values cell_$out_edge]]
    }
    return $points
}

# the latch between its enable and output ports, its data driven from a port of its own
proc ::soloseed::refined::clock_netlist {point} {
    set cell [dict get $point cell]
    set arc [defined_arc $cell [dict get $point from] [dict get $point to]]
    if {[dict get $arc type] ne [dict get $point type]} {
        ::soloseed::fail "$cell: the written [dict get $point type] arc [dict get $point from] to [dict get $point to] is a [dict get $arc type] arc in the flow"
    }
    lassign [netlist $point] netlist case
    set instance [lindex [dict get $netlist instances] 0]
    dict set instance connections [dict get [::soloseed::cell_get $cell latch] data_in] data
    dict set netlist instances [list $instance]
    dict set netlist ports data input
    list $netlist $case
}

# the output edge when the latch opens on a new data value
proc ::soloseed::refined::clock_out_edge {cell pin new} {
    set latch [::soloseed::cell_get $cell latch]
    set function [string map {( {} ) {} { } {}} [dict get [::soloseed::cell_get $cell functions] $pin]]
    if {$function eq [dict get $latch state]} {
        set high $new
    } elseif {$function eq [dict get $latch state_n]} {
        set high [expr {!$new}]
    } else {
        ::soloseed::fail "$cell: output $pin has the function '$function', neither the latch's state nor its inverse"
    }
    expr {$high ? "rise" : "fall"}
}

# a 0 stored and a 1 at the opening, then a 1 stored and a 0, both on a rising enable
proc ::soloseed::refined::clock_edges {point} {
    set edges {}
    foreach {stored new} {0 1 1 0} {
        set out_edge [clock_out_edge [dict get $point cell] [dict get $point to] $new]
        lappend edges [dict create id [llength $edges] slew [dict get $point slew] in_edge rise out_edge $out_edge \
            stored $stored new $new load [dict get $point load] expected [dict get $point values cell_$out_edge]]
    }
    return $edges
}

# close at 50 ps, move the data a gap after the enable is low, open a gap after the data has moved
proc ::soloseed::refined::clock_plan {edge} {
    variable gap
    set rise [::soloseed::ramp_time [dict get $edge slew] rise]
    set fall [::soloseed::ramp_time [dict get $edge slew] fall]
    set data_ramp [expr {[dict get $edge new] ? $rise : $fall}]
    set expected [expr {[dict get $edge expected] * [::soloseed::header_get units time]}]
    set close 50e-12
    set move [expr {$close + $fall + $gap}]
    set open [expr {$move + $data_ramp + $gap}]
    set stop [expr {$open + $rise + 1e-9 + 3 * $rise + 4 * $expected}]
    dict create rise $rise fall $fall data_ramp $data_ramp close $close move $move open $open stop $stop \
        run [expr {$stop * 1.001}]
}

# pwl values of the enable and the data
proc ::soloseed::refined::clock_shapes {setup edge plan} {
    lassign [dict get $setup in_swing] low high
    set old [lindex [dict get $setup data_swing] [dict get $edge stored]]
    set new [lindex [dict get $setup data_swing] [dict get $edge new]]
    dict with plan {
        set enable [list 0 $high $close $high [expr {$close + $fall}] $low $open $low [expr {$open + $rise}] $high $run $high]
        set data [list 0 $old $move $old [expr {$move + $data_ramp}] $new $run $new]
    }
    lmap shape [list $enable $data] {join [lmap value $shape {::soloseed::si $value}] " "}
}

proc ::soloseed::refined::clock_point_text {setup edge} {
    set plan [clock_plan $edge]
    lassign [clock_shapes $setup $edge $plan] enable data
    set out_edge [dict get $edge out_edge]
    set in_swing [dict get $setup in_swing]
    set out_swing [dict get $setup out_swing]
    set lower [::soloseed::level_at $out_swing [::soloseed::threshold slew_lower_threshold_pct_$out_edge]]
    set upper [::soloseed::level_at $out_swing [::soloseed::threshold slew_upper_threshold_pct_$out_edge]]
    if {$out_edge eq "fall"} {
        lassign [list $upper $lower] lower upper
    }
    set load [expr {[dict get $edge load] * [::soloseed::header_get units capacitance]}]
    set stop [dict get $plan stop]
    set map [list @ID@ [dict get $edge id] @LOAD@ [::soloseed::si $load] @FROM_PORT@ [dict get $setup from] \
        @DATA_PORT@ data @ENABLE@ $enable @DATA@ $data @OUT_EDGE@ $out_edge \
        @FROM@ [::soloseed::paths::node [dict get $setup from]] @TO@ [::soloseed::paths::node [dict get $setup to]] \
        @TSTEP@ [::soloseed::si [expr {$stop / 1000.0}]] @TRUN@ [::soloseed::si [dict get $plan run]] \
        @TMAX@ [::soloseed::si [expr {($stop - [dict get $plan open]) / 200.0}]] \
        @OPEN@ [::soloseed::si [dict get $plan open]] @STOP@ [::soloseed::si $stop] \
        @IN@ [::soloseed::si [::soloseed::level_at $in_swing [::soloseed::threshold input_threshold_pct_rise]]] \
        @OUT@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold output_threshold_pct_$out_edge]]] \
        @SLEW_TRIG@ [::soloseed::si $lower] @SLEW_TARG@ [::soloseed::si $upper]]
    string map $map [::soloseed::deck_template path_clock_point]
}

# the path deck's frame and circuit, with the data port driven by a source of its own
proc ::soloseed::refined::clock_deck_text {point netlist case edges} {
    set circuit [::soloseed::paths::circuit $netlist]
    set setup [::soloseed::paths::deck_setup $netlist in out]
    dict set setup data_swing [::soloseed::paths::net_swing $netlist data input]
    set blocks [lmap edge $edges {clock_point_text $setup $edge}]
    set sources [::soloseed::paths::port_sources $netlist in $case]
    append sources "\nvport_data [::soloseed::paths::node data] 0 pwl(0 0 1 0)"
    ::soloseed::paths::frame_text "[dict get $point cell] [label $point]" $circuit out $sources $blocks
}

# written against simulated at the point, each figure within the sign-off's bound
proc ::soloseed::refined::judge {point found} {
    set rows {}
    foreach edge $found {
        lassign $edge out_edge delay transition
        foreach figure [list cell_$out_edge ${out_edge}_transition] simulated [list $delay $transition] {
            set table [dict get $point values $figure]
            set bound [::soloseed::arc_bound $simulated]
            lappend rows [dict create figure $figure table $table spice $simulated bound $bound \
                miss [expr {abs($table - $simulated) > $bound}]]
        }
    }
    return $rows
}

# the deck of a point, with its edges and the netlist it was built on
proc ::soloseed::refined::deck {point} {
    if {[dict get $point type] eq "rising_edge"} {
        lassign [clock_netlist $point] netlist case
        set edges [clock_edges $point]
        return [list [clock_deck_text $point $netlist $case $edges] $edges $netlist]
    }
    lassign [netlist $point] netlist case
    set edges [edges $point]
    set name "[dict get $point cell] [label $point]"
    list [::soloseed::paths::deck_text $name $netlist in out $case $edges] $edges $netlist
}

proc ::soloseed::refined::prepare {point folder} {
    lassign [deck $point] text edges netlist
    ::soloseed::session::prepare $folder $text
    list $edges [::soloseed::paths::deck_setup $netlist in out]
}

# output edge, delay and transition of each input edge
proc ::soloseed::refined::reduce {edges setup run} {
    set expected [::soloseed::paths::expected_markers $edges]
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        ::soloseed::fail "ngspice failed at point [dict get $outcome point]: [dict get $outcome reason]"
    }
    set found [::soloseed::check_markers [dict get $outcome markers] $expected]
    lmap edge $edges {
        set fields [dict get $found [list [dict get $edge id] [dict get $edge in_edge]] fields]
        set reduced [::soloseed::paths::reduce_point $setup $edge $fields]
        list [dict get $edge out_edge] [dict get $reduced delay] [dict get $reduced transition]
    }
}

proc ::soloseed::check_refined {library args} {
    set options [parse_options check_refined {-jobs 1 -build build} $args]
    set points [refined::points [liberty::read_library $library]]
    if {[llength $points] == 0} {
        fail "check_refined: $library holds no delay arc"
    }
    set base [file join [dict get $options -build] refined [corner_get name]]
    set jobs {}
    set plans {}
    set number 0
    foreach point $points {
        set folder [file normalize [file join $base [dict get $point cell] [dict get $point from]-[dict get $point to]]]
        dict set plans $number [list $point {*}[refined::prepare $point $folder]]
        lappend jobs [list $number $folder]
        incr number
    }
    set outcomes [session::run_all $jobs [dict get $options -jobs]]

    set misses 0
    dict for {number plan} $plans {
        lassign $plan point edges setup
        set found [refined::reduce $edges $setup [dict get $outcomes $number]]
        foreach row [refined::judge $point $found] {
            puts [format "soloseed: %s %s at slew %s, load %s (%s): %s written %.6f, ngspice %.6f, allowed %.6f%s" \
                [dict get $point cell] [refined::label $point] [dict get $point slew] \
                [dict get $point load] [dict get $point kind] [dict get $row figure] [dict get $row table] \
                [dict get $row spice] [dict get $row bound] [expr {[dict get $row miss] ? ", MISS" : ""}]]
            incr misses [dict get $row miss]
        }
    }
    if {$misses} {
        fail "check_refined: $misses written value(s) differ from the second simulation by more than the bound"
    }
    return [llength $points]
}
