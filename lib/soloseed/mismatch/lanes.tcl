namespace eval ::soloseed::lanes {}

# first, middle and last value of an index
proc ::soloseed::lanes::subset {index} {
    lsort -real -unique [list [lindex $index 0] [lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]
}

# one arc point at each value of the 3 by 3 subset of every written delay table of the cell
proc ::soloseed::lanes::points {cell} {
    set result [::soloseed::result_get [::soloseed::corner_get name] $cell]
    set points {}
    set number 0
    foreach arc_result [dict get $result arcs] {
        foreach slew [subset [dict get $arc_result index_1]] {
            foreach load [subset [dict get $arc_result index_2]] {
                lappend points [dict create id [llength $points] kind arc arc $number slew $slew load $load]
            }
        }
        incr number
    }
    return $points
}

# contiguous ranges of the seeds, as even as they divide
proc ::soloseed::lanes::ranges {seeds count} {
    set ranges {}
    set total [llength $seeds]
    set start 0
    for {set lane 0} {$lane < $count} {incr lane} {
        set size [expr {$total / $count + ($lane < $total % $count ? 1 : 0)}]
        lappend ranges [lrange $seeds $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $ranges
}

# the kit's models draw one mismatch value per instance, so m=N stands as N instances here
proc ::soloseed::lanes::expand_multiplicity {text} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(x\S+)(.*?)\s+m=(\d+)(\s.*)?$} $line -> name middle count rest] || $count == 1} {
            lappend lines $line
            continue
        }
        for {set copy 1} {$copy <= $count} {incr copy} {
            lappend lines "${name}_$copy$middle m=1$rest"
        }
    }
    join $lines \n
}

# the deck of one lane process: sample 0 first where asked, then setseed, reset and the points for each seed
proc ::soloseed::lanes::deck_text {cell lane seeds sample0 points} {
    if {0 in $seeds} {
        ::soloseed::fail "$cell: seed 0 is refused by setseed and stands for the nominal sample only"
    }
    set blocks [::soloseed::point_blocks $cell $points]
    set samples {}
    if {$sample0} {
        lappend samples [string map [list @POINTS@ $blocks] [::soloseed::deck_template lane_nominal]]
    }
    foreach seed $seeds {
        lappend samples [string map [list @SEED@ $seed @POINTS@ $blocks] [::soloseed::deck_template lane_sample]]
    }
    lassign [::soloseed::model_line] models section
    string map [concat [::soloseed::circuit_map $cell] [list @LANE@ $lane @MODELS@ $models @SECTION@ ${section}_mm \
        @SUBCKT@ [expand_multiplicity [::soloseed::cell_get $cell subckt text]] \
        @SAMPLES@ [join $samples \n] @COUNT@ [expr {[llength $seeds] + $sample0}]]] [::soloseed::deck_template lane]
}

# every figure of every point of one sample, or an error naming what is missing
proc ::soloseed::lanes::figures {cell points lines} {
    set found {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match SOLOSEED_EDGE* $line]} {
            lassign [::soloseed::parse_marker $line] kind fields
            dict set found [list [dict get $fields point] [dict get $fields edge]] $fields
        }
    }
    set values {}
    foreach point $points {
        set id [dict get $point id]
        foreach edge {a b} {
            if {![dict exists $found [list $id $edge]]} {
                ::soloseed::fail "point $id: no SOLOSEED_EDGE marker for edge $edge"
            }
        }
        set arc [lindex [::soloseed::cell_get $cell arcs] [dict get $point arc]]
        set reduced [::soloseed::reduce_arc_point $cell $arc [dict create a [dict get $found [list $id a]] b [dict get $found [list $id b]]]]
        foreach figure $::soloseed::table_figures {
            dict set values [column $arc $point $figure] [dict get $reduced $figure]
        }
    }
    return $values
}

proc ::soloseed::lanes::column {arc point figure} {
    format "%s/%.9g/%.9g/%s" [::soloseed::arc_name $arc] [dict get $point slew] [dict get $point load] $figure
}
