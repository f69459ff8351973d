namespace eval ::soloseed {
    variable marker_fields {
        EDGE {delay slew charge level_start level_end}
        CLAMP {level_start level_end}
        LEAK {}
        INPUT {level_start level_end level_low level_high}
        PIN {charge window}
        ENERGY {level_end window}
        STATE {}
        LEVEL {}
        PATH {delay slew level_start level_end}
        DRIVEN {driver path slew charge level_start level_end input_end}
        CHARGE {charge level_start level_end current_end}
        BISECT {value low status reference bracket_low bracket_high}
    }
    variable error_pattern {Error:|failed!|Timestep too small|simulation\(s\) aborted}
    # an output must settle within this share of its swing before the next edge
    variable settle_share 0.1
}

proc ::soloseed::parse_marker {line} {
    if {![regexp {^SOLOSEED_([A-Z]+)((?:\s+[A-Za-z_0-9]+=\S*)*)\s*$} $line -> kind rest]} {
        fail "garbled marker line: $line"
    }
    set fields {}
    foreach pair [regexp -all -inline {\S+} $rest] {
        set split [string first = $pair]
        dict set fields [string range $pair 0 [expr {$split - 1}]] [string range $pair [expr {$split + 1}] end]
    }
    list $kind $fields
}

# expected lists {KIND point edge}, and the result maps {point edge} to fields
proc ::soloseed::check_markers {text expected} {
    variable marker_fields
    set found {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match SOLOSEED_* $line]} {
            continue
        }
        lassign [parse_marker $line] kind fields
        switch $kind {
            LOADED - BEGIN - START - DONE { continue }
            END {
                set ended 1
                continue
            }
        }
        if {![dict exists $marker_fields $kind]} {
            fail "unknown marker SOLOSEED_$kind"
        }
        if {![dict exists $fields point] || ![dict exists $fields edge]} {
            fail "marker without a point and edge: $line"
        }
        set point [dict get $fields point]
        foreach name [dict get $marker_fields $kind] {
            if {![dict exists $fields $name]} {
                fail "point $point: marker has no $name"
            }
            if {![is_number [dict get $fields $name]]} {
                fail "point $point: $name is '[dict get $fields $name]', not a number"
            }
        }
        dict for {name value} $fields {
            if {$name ne "edge" && ![is_number $value]} {
                fail "point $point: $name is '$value', not a number"
            }
        }
        dict set found [list $point [dict get $fields edge]] [dict create kind $kind fields $fields]
    }
    foreach item $expected {
        lassign $item kind point edge
        if {![dict exists $found [list $point $edge]] || [dict get $found [list $point $edge] kind] ne $kind} {
            fail "point $point: no SOLOSEED_$kind marker for edge $edge"
        }
    }
    if {!$ended} {
        fail "the session never reached its end marker"
    }
    return $found
}

proc ::soloseed::marker_lines {log} {
    join [lsearch -all -inline -regexp [split $log \n] {^SOLOSEED_}] \n
}

# ok, or failed with the point and the first error line
proc ::soloseed::session_outcome {exit log expected} {
    variable error_pattern
    set point {}
    foreach line [split $log \n] {
        if {[regexp {^SOLOSEED_BEGIN point=(\S+)} $line -> begun]} {
            set point $begun
        } elseif {[regexp $error_pattern $line]} {
            return [dict create status failed point $point reason [string trim $line]]
        }
    }
    if {$exit ne "0"} {
        set last [lindex [lsearch -all -inline -regexp [split $log \n] {\S}] end]
        return [dict create status failed point $point reason "ngspice exited with $exit: [string trim $last]"]
    }
    if {[catch {check_markers $log $expected} message]} {
        regexp {^point (\S+):} $message -> point
        return [dict create status failed point $point reason $message]
    }
    dict create status ok markers [marker_lines $log]
}

proc ::soloseed::settled {level swing state} {
    variable settle_share
    lassign $swing low high
    set target [expr {$state ? $high : $low}]
    expr {abs($level - $target) <= $settle_share * abs($high - $low)}
}

# an arc point in Liberty units: both delays and transitions, and the input pin's capacitances
proc ::soloseed::reduce_arc_point {cell arc edges} {
    set time_unit [header_get units time]
    set capacitance_unit [header_get units capacitance]
    set derate [header_get attributes slew_derate_from_library]
    # a clock edge opens the latch on a stored 0 in edge a and on a stored 1 in edge b
    set rises [expr {[dict get $arc type] eq "rising_edge" ? 1 : [output_rises [dict get $arc sense]]}]
    set out_swing [pin_swing $cell [dict get $arc to]]
    set in_swing [pin_swing $cell [dict get $arc from]]
    set a [dict get $edges a]
    set b [dict get $edges b]

    foreach {edge fields} [list a $a b $b] {
        set final [expr {$edge eq "a" ? $rises : !$rises}]
        foreach {name state} [list level_start [expr {!$final}] level_end $final] {
            if {![settled [dict get $fields $name] $out_swing $state]} {
                fail "edge $edge: output [dict get $arc to] is at [dict get $fields $name] V at $name, not settled at its [expr {$state ? {high} : {low}}] rail"
            }
        }
        if {[dict get $fields slew] <= 0} {
            fail "edge $edge: slew is [dict get $fields slew], not positive"
        }
    }
    set swing [expr {[lindex $in_swing 1] - [lindex $in_swing 0]}]
    set rise_charge [expr {-[dict get $a charge]}]
    set fall_charge [dict get $b charge]
    if {$rise_charge <= 0 || $fall_charge <= 0} {
        fail "input [dict get $arc from] draws no charge on an edge (rising [dict get $a charge], falling $fall_charge)"
    }

    set delay_a [expr {[dict get $a delay] / $time_unit}]
    set delay_b [expr {[dict get $b delay] / $time_unit}]
    set slew_a [expr {[dict get $a slew] / $derate / $time_unit}]
    set slew_b [expr {[dict get $b slew] / $derate / $time_unit}]
    if {$rises} {
        set values [dict create cell_rise $delay_a rise_transition $slew_a cell_fall $delay_b fall_transition $slew_b]
    } else {
        set values [dict create cell_fall $delay_a fall_transition $slew_a cell_rise $delay_b rise_transition $slew_b]
    }
    dict set values rise_capacitance [expr {$rise_charge / $swing / $capacitance_unit}]
    dict set values fall_capacitance [expr {$fall_charge / $swing / $capacitance_unit}]
    return $values
}

proc ::soloseed::check_clamp {cell edges} {
    set isolation [cell_get $cell isolation]
    set clamp [dict get $isolation clamp]
    if {$clamp eq "latch"} {
        return [latch::check_clamp $cell $edges]
    }
    set output [dict get $isolation output]
    set swing [pin_swing $cell $output]
    foreach {edge name data} {a level_start 0 a level_end 1 b level_start 1 b level_end 0} {
        set level [dict get $edges $edge $name]
        if {![settled $level $swing $clamp]} {
            fail "isolation output $output is at $level V with [dict get $isolation data]=$data, not clamped to $clamp"
        }
    }
    return $clamp
}
