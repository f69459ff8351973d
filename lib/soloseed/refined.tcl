namespace eval ::soloseed::refined {}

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

# one grid point of every written delay arc, with the written values there
proc ::soloseed::refined::points {written} {
    set points {}
    dict for {cell facts} [dict get $written cells] {
        dict for {pin pin_facts} [dict get $facts pins] {
            foreach arc [dict get $pin_facts arcs] {
                if {[::soloseed::liberty::constraint_type [dict get $arc type]]} {
                    continue
                }
                if {[dict get $arc type] ne "combinational"} {
                    # the path deck cannot store a value in a latch first, so clock arcs are left to the sign-off
                    puts "soloseed: $cell [dict get $arc related_pin] to $pin ([dict get $arc type]) is not simulated again here, as plan:refined_clock_arcs on signoff/pending says"
                    continue
                }
                set related [dict get $arc related_pin]
                set table [dict get $arc tables cell_rise]
                lassign [pick [kit_index $cell $pin $related index_1] [dict get $table index_1]] slew slew_kind
                lassign [pick [kit_index $cell $pin $related index_2] [dict get $table index_2]] load load_kind
                set values {}
                foreach figure {cell_rise cell_fall rise_transition fall_transition} {
                    if {![dict exists $arc tables $figure]} {
                        ::soloseed::fail "$cell: the arc $related to $pin has no $figure table"
                    }
                    set table [dict get $arc tables $figure]
                    set row [lsearch -exact -real [dict get $table index_1] $slew]
                    set column [lsearch -exact -real [dict get $table index_2] $load]
                    if {$row < 0 || $column < 0} {
                        ::soloseed::fail "$cell: table $figure of $related to $pin has another index than cell_rise"
                    }
                    dict set values $figure [lindex [dict get $table values] $row $column]
                }
                lappend points [dict create cell $cell from $related to $pin sense [dict get $arc sense] \
                    slew $slew load $load kind "$slew_kind slew, $load_kind load" values $values]
            }
        }
    }
    return $points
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

proc ::soloseed::refined::prepare {point folder} {
    lassign [netlist $point] netlist case
    set edges [edges $point]
    set name "[dict get $point cell] [dict get $point from] to [dict get $point to]"
    ::soloseed::session::prepare $folder [::soloseed::paths::deck_text $name $netlist in out $case $edges]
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
            puts [format "soloseed: %s %s to %s at slew %s, load %s (%s): %s written %.6f, ngspice %.6f, allowed %.6f%s" \
                [dict get $point cell] [dict get $point from] [dict get $point to] [dict get $point slew] \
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
