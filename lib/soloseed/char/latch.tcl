namespace eval ::soloseed::latch {
    # time between the latch closing, its data moving and the latch opening again, in seconds
    variable gap 0.5e-9
}

# close the latch at t1, move its data, open it again; every edge at the point's slew
proc ::soloseed::latch::plan {cell point} {
    variable gap
    set ramp [::soloseed::ramp_time [dict get $point slew] rise]
    set load [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}]
    set drive [expr {[::soloseed::cell_get $cell drive_kohm] * 1e3}]
    set settle [expr {1e-9 + 3 * $ramp + 6 * $drive * $load}]
    set t1 50e-12
    set data [expr {$t1 + $ramp + $gap}]
    set open [expr {$data + $ramp + $gap}]
    set stop [expr {$open + $ramp + $settle}]
    dict create ramp $ramp load $load t1 $t1 data $data open $open stop $stop run [expr {$stop * 1.001}] \
        tstep [expr {$stop / 1000.0}] tmax [expr {($stop - $open) / 100.0}]
}

proc ::soloseed::latch::pwl {points} {
    join [lmap value $points {::soloseed::si $value}] " "
}

# the enable closes at t1 and, when open is set, rises again; the data moves from old to new
proc ::soloseed::latch::sources {cell plan old new open} {
    set latch [::soloseed::cell_get $cell latch]
    set enable [dict get $latch enable]
    set data [dict get $latch data_in]
    lassign [::soloseed::pin_swing $cell $enable] low high
    set ramp [dict get $plan ramp]
    set t1 [dict get $plan t1]
    set run [dict get $plan run]
    set shape [list 0 $high $t1 $high [expr {$t1 + $ramp}] $low]
    if {$open} {
        lappend shape [dict get $plan open] $low [expr {[dict get $plan open] + $ramp}] $high $run $high
    } else {
        lappend shape $run $low
    }
    set from [::soloseed::held_level $cell $data $old]
    set to [::soloseed::held_level $cell $data $new]
    set moved [expr {[dict get $plan data] + $ramp}]
    list "alter @vpin_$enable\[pwl\] = \[ [pwl $shape] \]" \
        "alter @vpin_$data\[pwl\] = \[ [pwl [list 0 $from [dict get $plan data] $from $moved $to $run $to]] \]"
}

proc ::soloseed::latch::timing_map {plan} {
    set map {}
    foreach {key name} {tstep TSTEP run TRUN tmax TMAX stop STOP t1 T1 data TDATA0 open TOPEN0} {
        lappend map @$name@ [::soloseed::si [dict get $plan $key]]
    }
    return $map
}

# a rising_edge arc: edge a opens on a stored 0 with data at 1, edge b on a stored 1 with data at 0
proc ::soloseed::latch::clock_point_text {cell point} {
    set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set plan [plan $cell $point]
    set in_swing [::soloseed::pin_swing $cell $from]
    set out_swing [::soloseed::pin_swing $cell $to]
    lassign [::soloseed::power::window_measures $cell [::soloseed::si [dict get $plan open]] \
        [::soloseed::si [dict get $plan stop]]] lines fields
    set map [concat [timing_map $plan] [list @ID@ [dict get $point id] @FROM@ $from @TO@ $to \
        @ENERGY@ $lines @ENERGY_FIELDS@ $fields \
        @LOAD@ [::soloseed::si [dict get $plan load]] \
        @SETUP_A@ [join [sources $cell $plan 0 1 1] \n] @SETUP_B@ [join [sources $cell $plan 1 0 1] \n] \
        @IN_HALF@ [::soloseed::si [::soloseed::level_at $in_swing [::soloseed::threshold input_threshold_pct_rise]]] \
        @OUT_RISE@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold output_threshold_pct_rise]]] \
        @OUT_FALL@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold output_threshold_pct_fall]]]]]
    foreach {edge trig targ} {RISE slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            FALL slew_upper_threshold_pct_fall slew_lower_threshold_pct_fall} {
        lappend map @SLEW_${edge}_TRIG@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold $trig]]] \
            @SLEW_${edge}_TARG@ [::soloseed::si [::soloseed::level_at $out_swing [::soloseed::threshold $targ]]]
    }
    string map $map [::soloseed::deck_template clock_point]
}

# the latch closes, then its data moves and settles
proc ::soloseed::latch::closed_plan {cell point} {
    set plan [plan $cell $point]
    set ramp [dict get $plan ramp]
    set stop [expr {[dict get $plan data] + $ramp + 1e-9 + 3 * $ramp
        + 6 * [::soloseed::cell_get $cell drive_kohm] * 1e3 * [dict get $plan load]}]
    dict merge $plan [dict create stop $stop run [expr {$stop * 1.001}] tstep [expr {$stop / 1000.0}] tmax [expr {$stop / 100.0}]]
}

# the clamp of a latch: each value stored, then the data toggled with the latch closed
proc ::soloseed::latch::clamp_point_text {cell point} {
    set isolation [::soloseed::cell_get $cell isolation]
    set plan [closed_plan $cell $point]
    set map [concat [timing_map $plan] [list @ID@ [dict get $point id] @TO@ [dict get $isolation output] \
        @LOAD@ [::soloseed::si [dict get $plan load]] \
        @SETUP_A@ [join [sources $cell $plan 0 1 0] \n] @SETUP_B@ [join [sources $cell $plan 1 0 0] \n]]]
    string map $map [::soloseed::deck_template latch_clamp_point]
}

# Q keeps each stored value, also at its peak while the data toggles
proc ::soloseed::latch::check_clamp {cell edges} {
    set output [dict get [::soloseed::cell_get $cell isolation] output]
    set swing [::soloseed::pin_swing $cell $output]
    foreach {edge stored} {a 0 b 1} {
        foreach name {level_start level_end level_peak} {
            if {![dict exists $edges $edge $name]} {
                ::soloseed::fail "the latch clamp check has no $name for edge $edge"
            }
            set level [dict get $edges $edge $name]
            if {![::soloseed::settled $level $swing $stored]} {
                ::soloseed::fail "isolation output $output is at $level V ($name) with $stored stored and the data toggled, not held at $stored"
            }
        }
    }
    return latch
}
