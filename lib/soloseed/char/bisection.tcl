namespace eval ::soloseed::bisection {
    # steps after the bracket is set, so the resolution is the bracket over 4096
    variable steps 12
}

# a bracket twice as wide about the same centre, never below the floor
proc ::soloseed::bisection::widened {low high {floor {}}} {
    set half [expr {($high - $low) / 2.0}]
    set wide_low [expr {$low - $half}]
    if {$floor ne "" && $wide_low < $floor} {
        set wide_low $floor
    }
    list $wide_low [expr {$high + $half}]
}

# the control-block text of one bisection; trial sets bis_pass from bis_x, and larger offsets pass
proc ::soloseed::bisection::block {id edge to load low high trial {reference {}} {sources {}} {floor {}}} {
    variable steps
    if {![::soloseed::is_number $low] || ![::soloseed::is_number $high] || $low >= $high} {
        ::soloseed::fail "point $id: the bracket $low to $high is not a rising pair"
    }
    lassign [widened $low $high $floor] wide_low wide_high
    set map [list @ID@ $id @EDGE@ $edge @TO@ $to @LOAD@ [::soloseed::si $load] @STEPS@ $steps \
        @LOW@ [::soloseed::si $low] @HIGH@ [::soloseed::si $high] \
        @WIDE_LOW@ [::soloseed::si $wide_low] @WIDE_HIGH@ [::soloseed::si $wide_high] \
        @SOURCES@ $sources @REFERENCE@ $reference @TRIAL@ $trial]
    string map $map [::soloseed::deck_template bisect]
}

# the least passing offset of a marker, or an error when the bracket failed or pinned it
proc ::soloseed::bisection::judge {fields} {
    variable steps
    foreach key {value low status bracket_low bracket_high} {
        if {![dict exists $fields $key] || ![::soloseed::is_number [dict get $fields $key]]} {
            ::soloseed::fail "the bisection marker has no number for $key"
        }
    }
    set low [dict get $fields bracket_low]
    set high [dict get $fields bracket_high]
    if {[dict get $fields status] != 1} {
        ::soloseed::fail [format "the bracket %.6g to %.6g s does not straddle the answer, even widened" $low $high]
    }
    set value [dict get $fields value]
    set resolution [expr {($high - $low) / double(1 << $steps)}]
    # six printed digits leave a little slack on the resolution
    set slack [expr {1.01 * $resolution}]
    if {$value - [dict get $fields low] > $slack || $value < [dict get $fields low]} {
        ::soloseed::fail [format "the bisection ended %.6g to %.6g s, not within its resolution %.6g s" \
            [dict get $fields low] $value $resolution]
    }
    if {$value - $low <= $slack || $high - $value <= $slack} {
        ::soloseed::fail [format "the value %.6g s is pinned at an end of the bracket %.6g to %.6g s" $value $low $high]
    }
    dict create value $value resolution $resolution
}
