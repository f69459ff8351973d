namespace eval ::soloseed {
    variable deck_templates {}
}

proc ::soloseed::deck_template {name} {
    variable deck_templates
    variable root
    if {![dict exists $deck_templates $name]} {
        dict set deck_templates $name [read_text [file join $root decks $name.sp]]
    }
    dict get $deck_templates $name
}

proc ::soloseed::threshold {name} {
    expr {[header_get attributes $name] / 100.0}
}

# full ramp of an edge whose lower to upper threshold time is the index value, as the driver waveform states
proc ::soloseed::ramp_time {slew edge} {
    set span [expr {[threshold slew_upper_threshold_pct_$edge] - [threshold slew_lower_threshold_pct_$edge]}]
    expr {$slew * [header_get units time] * [header_get attributes slew_derate_from_library] / $span}
}

proc ::soloseed::level_at {swing fraction} {
    lassign $swing low high
    expr {$low + $fraction * ($high - $low)}
}

proc ::soloseed::held_level {cell pin state} {
    lindex [pin_swing $cell $pin] [expr {$state ? 1 : 0}]
}

# the active input rises on edge a and falls on edge b, each from its own operating point
proc ::soloseed::edge_plan {cell point edge} {
    set load [expr {[dict get $point load] * [header_get units capacitance]}]
    set ramp [ramp_time [dict get $point slew] [expr {$edge eq "a" ? "rise" : "fall"}]]
    set drive [expr {[cell_get $cell drive_kohm] * 1e3}]
    set settle [expr {1e-9 + 3 * $ramp + 6 * $drive * $load}]
    set t1 50e-12
    set stop [expr {$t1 + $ramp + $settle}]
    # the run goes past the last level read, which ngspice refuses at the very end
    dict create load $load ramp $ramp t1 $t1 stop $stop run [expr {$stop * 1.001}] \
        tstep [expr {$stop / 1000.0}] tmax [expr {$stop / 100.0}]
}

proc ::soloseed::pwl_edge {from to plan} {
    set t1 [dict get $plan t1]
    set values [list 0 $from $t1 $from [expr {$t1 + [dict get $plan ramp]}] $to [dict get $plan run] $to]
    join [lmap value $values {si $value}] " "
}

proc ::soloseed::source_setup {cell active held plan edge} {
    set lines {}
    dict for {pin facts} [cell_get $cell pins] {
        if {[dict get $facts direction] ne "input"} {
            continue
        }
        if {$pin eq $active} {
            lassign [pin_swing $cell $pin] low high
            if {$edge eq "a"} {
                set shape [pwl_edge $low $high $plan]
            } else {
                set shape [pwl_edge $high $low $plan]
            }
        } else {
            set level [si [held_level $cell $pin [dict get $held $pin]]]
            set shape "0 $level [si [dict get $plan run]] $level"
        }
        lappend lines "alter @vpin_$pin\[pwl\] = \[ $shape \]"
    }
    join $lines \n
}

proc ::soloseed::output_rises {sense} {
    expr {$sense eq "positive_unate"}
}

proc ::soloseed::edge_map {cell point active held} {
    set map [list @ID@ [dict get $point id] @T1@ [si 50e-12]]
    foreach edge {a b} {
        set plan [edge_plan $cell $point $edge]
        set upper [string toupper $edge]
        lappend map @SETUP_$upper@ [source_setup $cell $active $held $plan $edge] \
            @TSTEP_$upper@ [si [dict get $plan tstep]] @TRUN_$upper@ [si [dict get $plan run]] \
            @TMAX_$upper@ [si [dict get $plan tmax]] @STOP_$upper@ [si [dict get $plan stop]]
    }
    lappend map @LOAD@ [si [expr {[dict get $point load] * [header_get units capacitance]}]]
    return $map
}

proc ::soloseed::arc_point_text {cell point} {
    set arc [lindex [cell_get $cell arcs] [dict get $point arc]]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set in_swing [pin_swing $cell $from]
    set out_swing [pin_swing $cell $to]

    if {[output_rises [dict get $arc sense]]} {
        lassign {rise fall} out_a out_b
    } else {
        lassign {fall rise} out_a out_b
    }
    set map [edge_map $cell $point $from [dict get $arc when]]
    foreach edge {a b} {
        set plan [edge_plan $cell $point $edge]
        lassign [power::window_measures $cell [si [dict get $plan t1]] [si [dict get $plan stop]]] lines fields
        set upper [string toupper $edge]
        lappend map @ENERGY_$upper@ $lines @ENERGY_FIELDS_$upper@ $fields
    }
    lappend map @FROM@ $from @TO@ $to \
        @IN_A@ [si [level_at $in_swing [threshold input_threshold_pct_rise]]] \
        @IN_B@ [si [level_at $in_swing [threshold input_threshold_pct_fall]]] \
        @OUT_A@ [si [level_at $out_swing [threshold output_threshold_pct_$out_a]]] @OUT_EDGE_A@ $out_a \
        @OUT_B@ [si [level_at $out_swing [threshold output_threshold_pct_$out_b]]] @OUT_EDGE_B@ $out_b
    foreach edge {A B} direction [list $out_a $out_b] {
        set lower [si [level_at $out_swing [threshold slew_lower_threshold_pct_$direction]]]
        set upper [si [level_at $out_swing [threshold slew_upper_threshold_pct_$direction]]]
        if {$direction eq "rise"} {
            lappend map @SLEW_${edge}_TRIG@ $lower @SLEW_${edge}_TARG@ $upper
        } else {
            lappend map @SLEW_${edge}_TRIG@ $upper @SLEW_${edge}_TARG@ $lower
        }
    }
    string map $map [deck_template arc_point]
}

proc ::soloseed::clamp_point_text {cell point} {
    set isolation [cell_get $cell isolation]
    set held {}
    dict for {pin facts} [cell_get $cell pins] {
        if {[dict get $facts direction] eq "input"} {
            dict set held $pin 0
        }
    }
    dict set held [dict get $isolation enable] [dict get $isolation enable_state]
    set map [edge_map $cell $point [dict get $isolation data] $held]
    lappend map @TO@ [dict get $isolation output]
    set text [string map $map [deck_template clamp_point]]
    if {![dict exists $point off]} {
        return $text
    }

    # the data pin's rail is switched off for this point alone, and its inputs keep their corner levels
    set rail [dict get $point off]
    set volts [si [dict get [rail_map $cell] $rail]]
    join [list "alter vrail_$rail = 0" $text "alter vrail_$rail = $volts"] \n
}

# the data pin's own power pin, where the isolation output is powered from another that stays on
proc ::soloseed::clamp_off_rail {cell} {
    set isolation [cell_get $cell isolation]
    if {$isolation eq "" || [dict get $isolation clamp] eq "latch"} {
        return ""
    }
    set pins [cell_get $cell pins]
    set data_rail [dict get $pins [dict get $isolation data] power]
    if {$data_rail eq [dict get $pins [dict get $isolation output] power]} {
        return ""
    }
    return $data_rail
}

proc ::soloseed::model_line {} {
    list [kit_get models] [corner_get process]
}

# supplies, input sources and output loads of a cell's deck, from its rail map
proc ::soloseed::circuit_map {cell} {
    set supplies {}
    dict for {pin volts} [rail_map $cell] {
        lappend supplies "vrail_$pin $pin 0 [si $volts]"
    }
    set sources {}
    set loads {}
    dict for {pin facts} [cell_get $cell pins] {
        if {[dict get $facts direction] eq "input"} {
            lappend sources "vpin_$pin $pin 0 pwl(0 0 1 0)"
        } else {
            lappend loads "cload_$pin $pin 0 1f"
        }
    }
    list @SUPPLIES@ [join $supplies \n] @SOURCES@ [join $sources \n] @LOADS@ [join $loads \n] \
        @PORTS@ [cell_get $cell subckt ports] @CELL@ $cell @CORNER@ [corner_get name] @TEMP@ [corner_get temp]
}

# the control-block text of the points, the same for nominal and mismatch decks
proc ::soloseed::point_blocks {cell points} {
    set blocks [list [power::leakage_blocks $cell [lmap point $points {
        expr {[dict get $point kind] eq "leakage" ? $point : [continue]}
    }]]]
    foreach point $points {
        switch [dict get $point kind] {
            leakage {}
            input { lappend blocks [power::input_point_text $cell $point] }
            arc {
                if {[dict get [lindex [cell_get $cell arcs] [dict get $point arc]] type] eq "rising_edge"} {
                    lappend blocks [latch::clock_point_text $cell $point]
                } else {
                    lappend blocks [arc_point_text $cell $point]
                }
            }
            clamp {
                if {[dict get [cell_get $cell isolation] clamp] eq "latch"} {
                    lappend blocks [latch::clamp_point_text $cell $point]
                } else {
                    lappend blocks [clamp_point_text $cell $point]
                }
            }
            constraint { lappend blocks [constraints::point_text $cell $point] }
        }
    }
    join [lsearch -all -inline -not -exact $blocks {}] \n
}

proc ::soloseed::deck_text {cell pass points} {
    lassign [model_line] models section
    set leakage [lmap point $points {expr {[dict get $point kind] eq "leakage" ? $point : [continue]}}]
    string map [concat [circuit_map $cell] [list @PASS@ $pass @MODELS@ $models @SECTION@ $section \
        @NODESETS@ [join [power::nodeset_lines $cell $leakage] \n] \
        @SUBCKT@ [cell_get $cell subckt text] @POINTS@ [point_blocks $cell $points] @COUNT@ [llength $points]]] \
        [deck_template cell]
}
