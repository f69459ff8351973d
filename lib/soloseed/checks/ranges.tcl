namespace eval ::soloseed::ranges {
    # an output level must lie this share of its swing from its rail
    variable tolerance 0.1
    # the end at the corner's own rail runs the deck of the written table's first point again, in seconds
    variable table_allowed 0.1e-12
}

proc ::soloseed::ranges::volts_pair {statements name cell path} {
    set found [::soloseed::liberty::find $statements complex $name]
    if {[llength $found] != 1} {
        ::soloseed::fail "$path: level shifter $cell has [llength $found] $name attributes"
    }
    set statement [lindex $found 0]
    set values [::soloseed::liberty::numbers [dict get $statement args] $path [dict get $statement line]]
    if {[llength $values] != 2 || [lindex $values 0] >= [lindex $values 1]} {
        ::soloseed::fail "$path:[dict get $statement line]: $name of $cell is not a rising pair"
    }
    return $values
}

# the level shifters of a written library: data pin, its rail, and the declared ranges
proc ::soloseed::ranges::shifters {path} {
    set result {}
    foreach group [::soloseed::liberty::find [::soloseed::liberty::library_body $path] group cell] {
        set cell [lindex [dict get $group args] 0]
        set body [dict get $group body]
        if {[::soloseed::liberty::attribute $body is_level_shifter] ne "true"} {
            continue
        }
        set data {}
        foreach pin [::soloseed::liberty::find $body group pin] {
            if {[::soloseed::liberty::attribute [dict get $pin body] level_shifter_data_pin] eq "true"} {
                lappend data [lindex [dict get $pin args] 0] [::soloseed::liberty::attribute [dict get $pin body] input_signal_level]
            }
        }
        if {[llength $data] != 2 || [lindex $data 1] eq ""} {
            ::soloseed::fail "$path: level shifter $cell needs one level_shifter_data_pin with an input_signal_level"
        }
        dict set result $cell [dict create data [lindex $data 0] level [lindex $data 1] \
            input [volts_pair $body input_voltage_range $cell $path] \
            output [volts_pair $body output_voltage_range $cell $path]]
    }
    return $result
}

# the corner rail that the data pin's pg_pin is wired to
proc ::soloseed::ranges::input_rail {cell data level} {
    set power [dict get [::soloseed::cell_get $cell pins] $data power]
    set voltage_name [::soloseed::cell_get $cell pg_pins $power voltage_name]
    if {$voltage_name ne $level} {
        ::soloseed::fail "$cell: the library gives $data the input_signal_level $level, the definition $voltage_name"
    }
    ::soloseed::cell_get $cell rail_map $power
}

proc ::soloseed::ranges::arc_number {cell data} {
    set number 0
    foreach arc [::soloseed::cell_get $cell arcs] {
        if {[dict get $arc from] eq $data} {
            return $number
        }
        incr number
    }
    ::soloseed::fail "$cell: no arc from the level shifter's data pin $data"
}

# one arc point on the first grid point, with the input rail at the given volts
proc ::soloseed::ranges::deck {cell arc rail volts} {
    set saved $::soloseed::corner
    dict set ::soloseed::corner rails $rail $volts
    set facts [lindex [::soloseed::cell_get $cell arcs] $arc]
    set point [dict create id 0 kind arc arc $arc \
        slew [lindex [dict get $facts index_1] 0] load [lindex [dict get $facts index_2] 0]]
    set failed [catch {
        list [::soloseed::deck_text $cell ranges [list $point]] [::soloseed::pin_swing $cell [dict get $facts to]]
    } result options]
    set ::soloseed::corner $saved
    if {$failed} {
        return -options $options $result
    }
    return $result
}

# both edges must start at one rail of the output and end at the other, with a positive delay
proc ::soloseed::ranges::judge {sense swing edges} {
    variable tolerance
    lassign $swing low high
    set allowed [expr {$tolerance * ($high - $low)}]
    set faults {}
    foreach edge {a b} {
        if {![dict exists $edges $edge]} {
            ::soloseed::fail "no measurement of edge $edge"
        }
        set fields [dict get $edges $edge]
        foreach key {delay level_start level_end} {
            if {![dict exists $fields $key] || ![::soloseed::is_number [dict get $fields $key]]} {
                ::soloseed::fail "edge $edge has no number for $key"
            }
        }
        set rises [expr {($edge eq "a") == ($sense eq "positive_unate")}]
        set start [expr {$rises ? $low : $high}]
        set end [expr {$rises ? $high : $low}]
        set output [expr {$rises ? "rise" : "fall"}]
        if {abs([dict get $fields level_start] - $start) > $allowed || abs([dict get $fields level_end] - $end) > $allowed} {
            lappend faults [format "output %s starts at %.3f V and ends at %.3f V, not at %.3f V and %.3f V" \
                $output [dict get $fields level_start] [dict get $fields level_end] $start $end]
        } elseif {[dict get $fields delay] <= 0} {
            lappend faults [format "output %s has the delay %g s" $output [dict get $fields delay]]
        }
    }
    return $faults
}

proc ::soloseed::ranges::edges {found} {
    dict create a [dict get $found {0 a} fields] b [dict get $found {0 b} fields]
}

# cell_rise and cell_fall of the written table at its first grid point, in seconds
proc ::soloseed::ranges::table_delays {written cell data} {
    set time_unit [::soloseed::header_get units time]
    set delays {}
    dict for {pin facts} [dict get $written cells $cell pins] {
        foreach arc [dict get $facts arcs] {
            if {[dict get $arc related_pin] ne $data} {
                continue
            }
            foreach edge {rise fall} {
                if {![dict exists $arc tables cell_$edge]} {
                    ::soloseed::fail "$cell: the arc from $data has no cell_$edge table"
                }
                dict set delays $edge [expr {[lindex [dict get $arc tables cell_$edge values] 0 0] * $time_unit}]
            }
        }
    }
    if {[dict size $delays] == 0} {
        ::soloseed::fail "$cell: the written library has no arc from $data"
    }
    return $delays
}

# simulated delays against the table's, edge by edge
proc ::soloseed::ranges::compare_table {simulated table} {
    variable table_allowed
    set faults {}
    foreach edge {rise fall} {
        foreach source {simulated table} {
            if {![dict exists [set $source] $edge]} {
                ::soloseed::fail "no $source delay for the output $edge"
            }
        }
        set difference [expr {[dict get $simulated $edge] - [dict get $table $edge]}]
        if {abs($difference) > $table_allowed} {
            lappend faults [format "output %s: %.3f ps simulated, %.3f ps in the written table" $edge \
                [expr {[dict get $simulated $edge] * 1e12}] [expr {[dict get $table $edge] * 1e12}]]
        }
    }
    return $faults
}

proc ::soloseed::ranges::write_rows {path rows} {
    set lines [list [join {cell end input_volts output_edge delay_s} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    ::soloseed::write_text $path "[join $lines \n]\n"
}

# the corner's own rails must lie in the declared ranges
proc ::soloseed::ranges::corner_faults {cell facts} {
    set faults {}
    set map [::soloseed::rail_map $cell]
    set input [dict get $map [dict get [::soloseed::cell_get $cell pins] [dict get $facts data] power]]
    foreach {kind volts} [list input $input output [dict get $map [dict get [::soloseed::cell_get $cell level_shifter] main_rail]]] {
        lassign [dict get $facts $kind] low high
        if {$volts < $low || $volts > $high} {
            lappend faults [format "%s: the corner puts the %s rail at %.3f V, outside the %s_voltage_range %s to %s V" \
                $cell $kind $volts $kind $low $high]
        }
    }
    return $faults
}

# a session at each end of every shifter's input range, after the corner's own rails are checked
proc ::soloseed::ranges::prepare_all {shifters base jobsName faultsName} {
    upvar 1 $jobsName jobs $faultsName faults
    set plans {}
    dict for {cell facts} $shifters {
        lappend faults {*}[corner_faults $cell $facts]
        set rail [input_rail $cell [dict get $facts data] [dict get $facts level]]
        set arc [arc_number $cell [dict get $facts data]]
        foreach end {low high} volts [dict get $facts input] {
            lassign [deck $cell $arc $rail $volts] deck swing
            set folder [file normalize [file join $base $cell $end]]
            ::soloseed::session::prepare $folder $deck
            lappend jobs [list "$cell $end" $folder]
            dict set plans "$cell $end" [dict create cell $cell end $end volts $volts swing $swing \
                sense [dict get [lindex [::soloseed::cell_get $cell arcs] $arc] sense] data [dict get $facts data] \
                corner_volts [dict get [::soloseed::corner_get rails] $rail]]
        }
    }
    return $plans
}

# a row and a printed line for each output edge, the delays returned by output edge
proc ::soloseed::ranges::show_delays {plan edges rowsName} {
    upvar 1 $rowsName rows
    set delays {}
    foreach edge {a b} {
        set rises [expr {($edge eq "a") == ([dict get $plan sense] eq "positive_unate")}]
        set row [list [dict get $plan cell] [dict get $plan end] [dict get $plan volts] \
            [expr {$rises ? "rise" : "fall"}] [format %.6g [dict get $edges $edge delay]]]
        lappend rows $row
        dict set delays [lindex $row 3] [dict get $edges $edge delay]
        puts [format "soloseed: %s with its input rail at %.3f V (%s end): output %s, delay %.2f ps" \
            [lindex $row 0] [lindex $row 2] [lindex $row 1] [lindex $row 3] [expr {[lindex $row 4] * 1e12}]]
    }
    return $delays
}

# one end of a shifter, returning 1 where it is at the corner's own rail and is compared with the written table
proc ::soloseed::ranges::judge_end {written id plan run rowsName faultsName} {
    upvar 1 $rowsName rows $faultsName faults
    set expected {{EDGE 0 a} {EDGE 0 b}}
    set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        lappend faults "$id: the session failed: [dict get $outcome reason]"
        return 0
    }
    set edges [edges [::soloseed::check_markers [dict get $outcome markers] $expected]]
    foreach fault [judge [dict get $plan sense] [dict get $plan swing] $edges] {
        lappend faults [format "%s at %.3f V: %s" $id [dict get $plan volts] $fault]
    }
    set delays [show_delays $plan $edges rows]
    if {abs([dict get $plan volts] - [dict get $plan corner_volts]) < 1e-9} {
        set table [table_delays $written [dict get $plan cell] [dict get $plan data]]
        foreach fault [compare_table $delays $table] {
            lappend faults "$id at the corner's own rail: $fault"
        }
        return 1
    }
    return 0
}

proc ::soloseed::check_ranges {library args} {
    set options [parse_options check_ranges {-jobs 1 -build build} $args]
    set shifters [ranges::shifters $library]
    if {[dict size $shifters] == 0} {
        fail "check_ranges: $library holds no level shifter"
    }
    set written [liberty::read_library $library]
    set compared 0
    set base [file join [dict get $options -build] ranges [corner_get name]]
    set faults {}
    set jobs {}
    set plans [ranges::prepare_all $shifters $base jobs faults]

    set outcomes [session::run_all $jobs [dict get $options -jobs]]
    set rows {}
    dict for {id plan} $plans {
        incr compared [ranges::judge_end $written $id $plan [dict get $outcomes $id] rows faults]
    }
    ranges::write_rows [file join $base ranges.tsv] $rows

    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: ranges: $fault"
        }
        fail "check_ranges: [llength $faults] fault(s) in $library"
    }
    puts "soloseed: [dict size $shifters] level shifter(s) in $library switch at both ends of their input_voltage_range;\
 $compared end(s) at the corner's own rail agree with the written table"
    return [dict size $shifters]
}
