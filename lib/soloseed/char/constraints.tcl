namespace eval ::soloseed::constraints {
    # the load on the latch output while constraints are found, in pF
    variable load 0.005
    # a trial fails when the output is farther than this share of its swing from its rail
    variable tolerance 0.1
    # setup also fails when the data to output delay grows past this factor of the early data's
    variable push_out 1.1
}

proc ::soloseed::constraints::ramp {slew} {
    ::soloseed::ramp_time $slew rise
}

# the latch's data to output delay in seconds, the larger edge, from the simulated table of that arc
proc ::soloseed::constraints::data_delay {cell arc_states slew} {
    variable load
    set data [dict get [::soloseed::cell_get $cell latch] data_in]
    foreach arc [::soloseed::cell_get $cell arcs] arc_state $arc_states {
        if {[dict get $arc from] ne $data || [dict get $arc type] ne "combinational"} {
            continue
        }
        set delays {}
        foreach figure {cell_rise cell_fall} {
            set index_1 [dict get $arc_state index_1]
            set index_2 [dict get $arc_state index_2]
            set table [::soloseed::grid::table $index_1 $index_2 [dict get $arc_state simulated] $figure]
            lappend delays [::soloseed::grid::bilinear $index_1 $index_2 $table $slew $load]
        }
        return [expr {[tcl::mathfunc::max {*}$delays] * [::soloseed::header_get units time]}]
    }
    ::soloseed::fail "$cell: no combinational arc from the latch's data $data, which scales the constraint brackets"
}

# one point per grid point of every constraint, with its bracket scaled from the data to output delay
proc ::soloseed::constraints::points {cell arc_states first_id} {
    variable load
    set points {}
    set id $first_id
    set number 0
    foreach constraint [::soloseed::cell_get $cell constraints] {
        set index_2 [dict get $constraint index_2]
        if {$index_2 eq ""} {
            set index_2 [list [lindex [dict get [lindex [::soloseed::cell_get $cell arcs] 0] index_1] 0]]
        }
        foreach related [dict get $constraint index_1] {
            foreach constrained $index_2 {
                set delay [data_delay $cell $arc_states $constrained]
                set related_ramp [ramp $related]
                set constrained_ramp [ramp $constrained]
                if {[dict get $constraint type] eq "min_pulse_width"} {
                    set bracket [list 0 [expr {2 * $delay + 2 * $related_ramp}]]
                } else {
                    set half [expr {2 * $delay + $related_ramp + $constrained_ramp}]
                    set bracket [list [expr {-$half}] $half]
                }
                lappend points [dict create id $id kind constraint constraint $number type [dict get $constraint type] \
                    related $related constrained $constrained bracket $bracket load $load \
                    slew $related]
                incr id
            }
        }
        incr number
    }
    return $points
}

proc ::soloseed::constraints::settle {cell ramps} {
    variable load
    set capacitance [expr {$load * [::soloseed::header_get units capacitance]}]
    expr {1e-9 + 3 * [tcl::mathfunc::max {*}$ramps] + 6 * [::soloseed::cell_get $cell drive_kohm] * 1e3 * $capacitance}
}

proc ::soloseed::constraints::common_map {cell point stop} {
    variable tolerance
    set latch [::soloseed::cell_get $cell latch]
    set swing [::soloseed::pin_swing $cell [dict get $latch data_in]]
    set run [expr {$stop * 1.001}]
    list @DATA@ [dict get $latch data_in] @ENABLE@ [dict get $latch enable] @TO@ [latch_output $cell] \
        @STOP@ [::soloseed::si $stop] @TRUN@ [::soloseed::si $run] @TSTEP@ [::soloseed::si [expr {$stop / 1000.0}]] \
        @TMAX@ [::soloseed::si [expr {$stop / 100.0}]] \
        @TOLERANCE@ [::soloseed::si [expr {$tolerance * ([lindex $swing 1] - [lindex $swing 0])}]] \
        @HALF@ [::soloseed::si [::soloseed::level_at $swing [::soloseed::threshold input_threshold_pct_rise]]] \
        @LOW_LEVEL@ [::soloseed::si [lindex $swing 0]] @HIGH_LEVEL@ [::soloseed::si [lindex $swing 1]]
}

proc ::soloseed::constraints::latch_output {cell} {
    dict get [::soloseed::cell_get $cell isolation] output
}

proc ::soloseed::constraints::edge_map {cell edge} {
    set data [dict get [::soloseed::cell_get $cell latch] data_in]
    set old [expr {$edge eq "rise" ? 0 : 1}]
    list @OLD@ [::soloseed::si [::soloseed::held_level $cell $data $old]] \
        @NEW@ [::soloseed::si [::soloseed::held_level $cell $data [expr {!$old}]]] \
        @DATA_EDGE@ $edge @PEAK@ [expr {$old ? "min" : "max"}]
}

# setup and hold: the enable closes at close, and the data moves an offset before or after it
proc ::soloseed::constraints::edge_text {cell point edge} {
    variable push_out
    set related_ramp [ramp [dict get $point related]]
    set constrained_ramp [ramp [dict get $point constrained]]
    lassign [::soloseed::bisection::widened {*}[dict get $point bracket]] wide_low wide_high
    set reference [expr {1e-9 + 2 * ($related_ramp + $constrained_ramp)}]
    set early [expr {[dict get $point type] eq "setup_falling" ? max($wide_high, $reference) : -$wide_low}]
    set close [expr {50e-12 + max($related_ramp / 2, $constrained_ramp / 2 + $early)}]
    set late [expr {[dict get $point type] eq "setup_falling" ? -$wide_low : $wide_high}]
    set stop [expr {max($close + $related_ramp / 2, $close + $late + $constrained_ramp / 2)
        + [settle $cell [list $related_ramp $constrained_ramp]]}]
    set map [concat [common_map $cell $point $stop] [edge_map $cell $edge] [list @CLOSE@ [::soloseed::si $close] \
        @HALF_RAMP@ [::soloseed::si [expr {$constrained_ramp / 2}]] @PUSH_OUT@ $push_out \
        @OFFSET@ [::soloseed::si $reference]]]
    set latch [::soloseed::cell_get $cell latch]
    lassign [::soloseed::pin_swing $cell [dict get $latch enable]] low high
    set closing [list 0 $high [expr {$close - $related_ramp / 2}] $high [expr {$close + $related_ramp / 2}] $low \
        [expr {$stop * 1.001}] $low]
    set sources "alter @vpin_[dict get $latch enable]\[pwl\] = \[ [::soloseed::latch::pwl $closing] \]"
    set kind [expr {[dict get $point type] eq "setup_falling" ? "setup" : "hold"}]
    set trial [string map $map [::soloseed::deck_template ${kind}_trial]]
    set reference_text [expr {$kind eq "setup" ? [string map $map [::soloseed::deck_template reference_trial]] : ""}]
    ::soloseed::bisection::block [dict get $point id] $edge [latch_output $cell] \
        [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}] \
        {*}[dict get $point bracket] $trial $reference_text $sources
}

# pulse width: the latch closes on the old value, the data moves, and the enable pulses high
proc ::soloseed::constraints::pulse_text {cell point edge} {
    variable load
    set related_ramp [ramp [dict get $point related]]
    set constrained_ramp [ramp [dict get $point constrained]]
    lassign [::soloseed::bisection::widened {*}[dict get $point bracket] 0] wide_low wide_high
    set t1 50e-12
    set data_start [expr {$t1 + $related_ramp + $::soloseed::latch::gap}]
    set open [expr {$data_start + $constrained_ramp + $::soloseed::latch::gap + $related_ramp / 2}]
    set stop [expr {$open + $wide_high + $related_ramp / 2 + [settle $cell [list $related_ramp $constrained_ramp]]}]
    set latch [::soloseed::cell_get $cell latch]
    lassign [::soloseed::pin_swing $cell [dict get $latch enable]] low high
    set old [expr {$edge eq "rise" ? 0 : 1}]
    set from [::soloseed::held_level $cell [dict get $latch data_in] $old]
    set to [::soloseed::held_level $cell [dict get $latch data_in] [expr {!$old}]]
    set moving [list 0 $from $data_start $from [expr {$data_start + $constrained_ramp}] $to [expr {$stop * 1.001}] $to]
    set sources "alter @vpin_[dict get $latch data_in]\[pwl\] = \[ [::soloseed::latch::pwl $moving] \]"
    set map [concat [common_map $cell $point $stop] [edge_map $cell $edge] [list @OPEN@ [::soloseed::si $open] \
        @HALF_RAMP@ [::soloseed::si [expr {$related_ramp / 2}]] @RAMP@ [::soloseed::si $related_ramp] \
        @CLOSING@ [::soloseed::latch::pwl [list 0 $high $t1 $high [expr {$t1 + $related_ramp}] $low]]]]
    set trial [string map $map [::soloseed::deck_template pulse_trial]]
    ::soloseed::bisection::block [dict get $point id] $edge [latch_output $cell] \
        [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}] \
        {*}[dict get $point bracket] $trial {} $sources 0
}

proc ::soloseed::constraints::point_text {cell point} {
    set blocks {}
    foreach edge {rise fall} {
        if {[dict get $point type] eq "min_pulse_width"} {
            lappend blocks [pulse_text $cell $point $edge]
        } else {
            lappend blocks [edge_text $cell $point $edge]
        }
    }
    join $blocks \n
}

# the found values of one point in library units, or an error that names the edge
proc ::soloseed::constraints::reduce {point found} {
    set time_unit [::soloseed::header_get units time]
    set values {}
    foreach edge {rise fall} {
        set key [list [dict get $point id] $edge]
        if {![dict exists $found $key]} {
            ::soloseed::fail "no bisection of the $edge edge"
        }
        if {[catch {::soloseed::bisection::judge [dict get $found $key fields]} result]} {
            ::soloseed::fail "$edge edge: $result"
        }
        dict set values $edge [expr {[dict get $result value] / $time_unit}]
        dict set values ${edge}_resolution [expr {[dict get $result resolution] / $time_unit}]
    }
    return $values
}

# constraint tables over the related by the constrained pin's slew; a pulse width takes the wider edge
proc ::soloseed::constraints::tables {constraint found} {
    set index_2 [dict get $constraint index_2]
    set rise {}
    set fall {}
    foreach related [dict get $constraint index_1] {
        if {$index_2 eq ""} {
            set values [dict get $found [list $related {}]]
            lappend rise [expr {max([dict get $values rise], [dict get $values fall])}]
            continue
        }
        set rise_row {}
        set fall_row {}
        foreach constrained $index_2 {
            set values [dict get $found [list $related $constrained]]
            lappend rise_row [dict get $values rise]
            lappend fall_row [dict get $values fall]
        }
        lappend rise $rise_row
        lappend fall $fall_row
    }
    if {$index_2 eq ""} {
        return [dict create rise_constraint $rise]
    }
    dict create rise_constraint $rise fall_constraint $fall
}

# a written constraint at a related and a constrained slew, bilinear inside the index and an error outside
proc ::soloseed::constraints::lookup {table related {constrained {}}} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values [dict get $table values]
    if {$index_2 eq ""} {
        set i [::soloseed::grid::interval $index_1 $related]
        set x0 [lindex $index_1 $i]
        set x1 [lindex $index_1 [expr {$i + 1}]]
        set f0 [lindex $values $i]
        return [expr {$f0 + ($related - $x0) / double($x1 - $x0) * ([lindex $values [expr {$i + 1}]] - $f0)}]
    }
    ::soloseed::grid::bilinear $index_1 $index_2 $values $related $constrained
}
