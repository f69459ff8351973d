namespace eval ::soloseed::capacitance {
    variable bound 0.05
    variable figures {rise_capacitance fall_capacitance capacitance}
    # the driven pin must end this close to its rail, and the charge left to flow is held to this share
    variable settle_share 0.01
    # the driver's time constant is this share of the shorter ramp, so the pin follows the ramp and the
    # output switches while the input moves, as in the characterisation
    variable lag_share 0.02
    # a held input sits behind this resistance, so it is as stiff as the characterisation's ideal source
    variable held_ohm 1e-3
}

proc ::soloseed::capacitance::positive {statements name where path} {
    set statement [lindex [::soloseed::liberty::find $statements simple $name] 0]
    if {$statement eq ""} {
        return {}
    }
    set value [dict get $statement value]
    if {![::soloseed::is_number $value] || $value <= 0} {
        ::soloseed::fail "$path:[dict get $statement line]: $where has $name '$value', not a positive number"
    }
    return $value
}

# related pin and the first index_1 and index_2 values of a timing group
proc ::soloseed::capacitance::first_point {timing path} {
    set body [dict get $timing body]
    foreach table $body {
        if {[dict get $table kind] ne "group"} {
            continue
        }
        set first {}
        foreach axis {index_1 index_2} {
            set statement [lindex [::soloseed::liberty::find [dict get $table body] complex $axis] 0]
            if {$statement eq ""} {
                break
            }
            set values [::soloseed::liberty::numbers [dict get $statement args] $path [dict get $statement line]]
            if {[llength $values] == 0} {
                ::soloseed::fail "$path:[dict get $statement line]: $axis holds no value"
            }
            lappend first [lindex $values 0]
        }
        if {[llength $first] == 2} {
            return [dict create related [::soloseed::liberty::attribute $body related_pin] \
                slew [lindex $first 0] load [lindex $first 1]]
        }
    }
    ::soloseed::fail "$path:[dict get $timing line]: timing group has no table with index_1 and index_2"
}

proc ::soloseed::capacitance::read_library {path} {
    variable figures
    set top [::soloseed::liberty::parse_text [::soloseed::read_text $path] $path]
    set library [lindex [::soloseed::liberty::find $top group library] 0]
    if {$library eq ""} {
        ::soloseed::fail "$path: no library group"
    }
    set body [dict get $library body]
    set load_unit [lindex [::soloseed::liberty::find $body complex capacitive_load_unit] 0]
    if {$load_unit eq ""} {
        ::soloseed::fail "$path: no capacitive_load_unit"
    }
    set units [dict create \
        time [::soloseed::liberty::time_scale [::soloseed::liberty::attribute $body time_unit] $path] \
        capacitance [::soloseed::liberty::capacitance_scale [dict get $load_unit args] $path]]

    set cells {}
    foreach cell_group [::soloseed::liberty::find $body group cell] {
        set cell [lindex [dict get $cell_group args] 0]
        set pins {}
        foreach pin_group [::soloseed::liberty::find [dict get $cell_group body] group pin] {
            set pin [lindex [dict get $pin_group args] 0]
            set pin_body [dict get $pin_group body]
            set facts [dict create direction [::soloseed::liberty::attribute $pin_body direction] timings {}]
            foreach figure $figures {
                dict set facts $figure [positive $pin_body $figure "$cell pin $pin" $path]
            }
            foreach timing [::soloseed::liberty::find $pin_body group timing] {
                if {![::soloseed::liberty::constraint_type [::soloseed::liberty::attribute [dict get $timing body] timing_type]]} {
                    dict lappend facts timings [first_point $timing $path]
                }
            }
            dict set pins $pin $facts
        }
        dict set cells $cell $pins
    }
    if {[dict size $cells] == 0} {
        ::soloseed::fail "$path: no cell"
    }
    dict create units $units cells $cells
}

# one point per input of a written cell, at the first slew and load of the pin's first arc. An input of a cell
# without outputs starts no arc and takes the fastest kit transition with no load.
proc ::soloseed::capacitance::cell_points {cell written units} {
    if {[catch {::soloseed::cell_get $cell}]} {
        return [list {} [list "$cell: the cell is written but not defined in the flow"]]
    }
    set pins [::soloseed::cell_get $cell pins]
    set arcs [::soloseed::cell_get $cell arcs]
    set faults [stray_inputs $cell $pins $written]
    set points {}

    dict for {pin facts} $pins {
        if {[dict get $facts direction] ne "input"} {
            continue
        }
        set fault [written_fault $cell $pin $written]
        if {$fault ne ""} {
            lappend faults $fault
            continue
        }
        set arc [first_with $arcs from $pin]
        if {$arc eq "" && [llength [::soloseed::power::outputs $cell]] == 0} {
            if {[catch {::soloseed::power::input_index $cell $pin} index]} {
                lappend faults $index
            } else {
                lappend points [bare_point $cell $pin [lindex $index 0] $written $units [llength $points]]
            }
            continue
        }
        if {$arc eq ""} {
            lappend faults "$cell: input $pin is the -from pin of no arc in the flow"
            continue
        }
        set to [dict get $arc to]
        set first {}
        if {[dict exists $written $to]} {
            set first [first_with [dict get $written $to timings] related $pin]
        }
        if {$first eq ""} {
            lappend faults "$cell: output $to has no written timing group related to $pin"
            continue
        }
        lappend points [input_point $cell $pin $arc $first $written $units [llength $points]]
    }
    list $points $faults
}

# written inputs that the flow's cell does not have as inputs
proc ::soloseed::capacitance::stray_inputs {cell pins written} {
    set faults {}
    dict for {pin facts} $written {
        if {[dict get $facts direction] eq "input" && (![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input")} {
            lappend faults "$cell: written input $pin is no input of the flow's cell"
        }
    }
    return $faults
}

# why an input of the flow's cell is not written as an input with all three figures, or nothing
proc ::soloseed::capacitance::written_fault {cell pin written} {
    variable figures
    if {![dict exists $written $pin] || [dict get $written $pin direction] ne "input"} {
        return "$cell: input $pin is not written as an input"
    }
    set missing {}
    foreach figure $figures {
        if {[dict get $written $pin $figure] eq ""} {
            lappend missing $figure
        }
    }
    if {[llength $missing]} {
        return "$cell: input $pin has no [join $missing {, }]"
    }
    return {}
}

# the first arc or timing whose key holds value, or nothing
proc ::soloseed::capacitance::first_with {entries key value} {
    foreach entry $entries {
        if {[dict get $entry $key] eq $value} {
            return $entry
        }
    }
    return {}
}

# the point of an input at the slew and load of its arc's first written timing
proc ::soloseed::capacitance::input_point {cell pin arc first written units id} {
    set when [dict get $arc when]
    if {[dict get $arc type] eq "rising_edge"} {
        # the clock arc's deck moves the latch data itself, so it is held high here, as in its edge a
        dict set when [dict get [::soloseed::cell_get $cell latch] data_in] 1
    }
    point $id $pin [dict get $arc to] $when [expr {[dict get $first slew] * [dict get $units time]}] \
        [expr {[dict get $first load] * [dict get $units capacitance]}] [dict get $written $pin] [dict get $units capacitance]
}

# the point of an input on a cell without outputs, at a kit transition with no load, and the other inputs held
# as in the pin's first input state of the characterisation
proc ::soloseed::capacitance::bare_point {cell pin slew written units id} {
    set when {}
    foreach state [::soloseed::power::input_states $cell] {
        if {[dict get $state pin] eq $pin} {
            set when [dict get $state held]
            break
        }
    }
    point $id $pin {} $when [expr {$slew * [::soloseed::header_get units time]}] 0 [dict get $written $pin] \
        [dict get $units capacitance]
}

# a point with its slew, load and larger written capacitance in SI units
proc ::soloseed::capacitance::point {id pin to when slew load facts capacitance_unit} {
    variable figures
    set values [dict create]
    foreach figure $figures {
        dict set values $figure [dict get $facts $figure]
    }
    dict create id $id pin $pin to $to when $when slew $slew load $load \
        capacitance [expr {max([dict get $values rise_capacitance], [dict get $values fall_capacitance]) * $capacitance_unit}] \
        written $values
}

# the characterisation's ramp for the written slew, and a driver whose time constant is a small share of it
proc ::soloseed::capacitance::driver {point} {
    variable lag_share
    set slew [expr {[dict get $point slew] / [::soloseed::header_get units time]}]
    set rise [::soloseed::ramp_time $slew rise]
    set fall [::soloseed::ramp_time $slew fall]
    dict create rise $rise fall $fall resistance [expr {$lag_share * min($rise, $fall) / [dict get $point capacitance]}]
}

proc ::soloseed::capacitance::edge_plan {cell point edge} {
    set driver [driver $point]
    set ramp [dict get $driver [expr {$edge eq "a" ? "rise" : "fall"}]]
    set drive [expr {[::soloseed::cell_get $cell drive_kohm] * 1e3}]
    set lag [expr {[dict get $driver resistance] * [dict get $point capacitance]}]
    set settle [expr {1e-9 + 3 * $ramp + 6 * $drive * [dict get $point load] + 10 * $lag}]
    set t1 50e-12
    set stop [expr {$t1 + $ramp + $settle}]
    dict create ramp $ramp t1 $t1 stop $stop run [expr {$stop * 1.001}] tstep [expr {$stop / 1000.0}] \
        tmax [expr {min($stop / 100.0, $ramp / 20.0)}] resistance [dict get $driver resistance]
}

proc ::soloseed::capacitance::setup {cell point plan edge} {
    variable held_ohm
    set lines {}
    dict for {pin facts} [::soloseed::cell_get $cell pins] {
        if {[dict get $facts direction] ne "input"} {
            continue
        }
        if {$pin eq [dict get $point pin]} {
            lassign [::soloseed::pin_swing $cell $pin] low high
            set shape [expr {$edge eq "a" ? [::soloseed::pwl_edge $low $high $plan] : [::soloseed::pwl_edge $high $low $plan]}]
            set resistance [dict get $plan resistance]
        } else {
            set level [::soloseed::si [::soloseed::held_level $cell $pin [dict get $point when $pin]]]
            set shape "0 $level [::soloseed::si [dict get $plan run]] $level"
            set resistance $held_ohm
        }
        lappend lines "alter @vdrive_$pin\[pwl\] = \[ $shape \]" "alter rdrive_$pin = [::soloseed::si $resistance]"
    }
    join $lines \n
}

proc ::soloseed::capacitance::point_text {cell point} {
    set map [list @ID@ [dict get $point id] @PIN@ [dict get $point pin] @TO@ [dict get $point to] \
        @LOAD@ [::soloseed::si [dict get $point load]] @T1@ [::soloseed::si 50e-12]]
    foreach edge {a b} {
        set plan [edge_plan $cell $point $edge]
        set upper [string toupper $edge]
        lappend map @SETUP_$upper@ [setup $cell $point $plan $edge] \
            @TSTEP_$upper@ [::soloseed::si [dict get $plan tstep]] @TRUN_$upper@ [::soloseed::si [dict get $plan run]] \
            @TMAX_$upper@ [::soloseed::si [dict get $plan tmax]] @STOP_$upper@ [::soloseed::si [dict get $plan stop]]
    }
    lappend map @RESISTANCE@ [::soloseed::si [dict get [driver $point] resistance]]
    set template [expr {[dict get $point to] eq "" ? "pin_cap_point_bare" : "pin_cap_point"}]
    string map $map [::soloseed::deck_template $template]
}

proc ::soloseed::capacitance::deck {cell points} {
    set supplies {}
    dict for {pin volts} [::soloseed::rail_map $cell] {
        lappend supplies "vrail_$pin $pin 0 [::soloseed::si $volts]"
    }
    set drivers {}
    set loads {}
    dict for {pin facts} [::soloseed::cell_get $cell pins] {
        if {[dict get $facts direction] eq "input"} {
            lappend drivers "vdrive_$pin drive_$pin 0 pwl(0 0 1 0)" "rdrive_$pin drive_$pin $pin 1k"
        } else {
            lappend loads "cload_$pin $pin 0 1f"
        }
    }
    set subckt [::soloseed::cell_get $cell subckt]
    lassign [::soloseed::model_line] models section
    string map [list @CELL@ $cell @CORNER@ [::soloseed::corner_get name] @MODELS@ $models @SECTION@ $section \
        @TEMP@ [::soloseed::corner_get temp] @SUBCKT@ [dict get $subckt text] @SUPPLIES@ [join $supplies \n] \
        @DRIVERS@ [join $drivers \n] @PORTS@ [dict get $subckt ports] @LOADS@ [join $loads \n] \
        @POINTS@ [join [lmap point $points {point_text $cell $point}] \n] @COUNT@ [llength $points]] \
        [::soloseed::deck_template pin_cap]
}

# rising and falling capacitance of a point in library units, or an error naming the edge
proc ::soloseed::capacitance::reduce {cell point found capacitance_unit {listed {}}} {
    variable settle_share
    set pin [dict get $point pin]
    lassign [::soloseed::pin_swing $cell $pin] low high
    set swing [expr {$high - $low}]
    set charges {}
    foreach edge {a b} start [list $low $high] end [list $high $low] {
        set fields [dict get $found [list [dict get $point id] $edge] fields]
        foreach name {level_start level_end} target [list $start $end] {
            set level [dict get $fields $name]
            if {abs($level - $target) > $settle_share * abs($swing)} {
                ::soloseed::fail "edge $edge: $pin is at $level V at $name, not within [expr {$settle_share * 100}]% of its swing from $target V"
            }
        }
        # a tail of any time constant up to the window leaves less charge than this product
        set plan [edge_plan $cell $point $edge]
        set charge [dict get $fields charge]
        set left [expr {abs([dict get $fields current_end]) * ([dict get $plan stop] - [dict get $plan t1])}]
        settled_or_listed $cell $pin $edge [expr {$left > $settle_share * abs($charge)}] \
            "still draws [dict get $fields current_end] A at the window end, against a charge of $charge C" $listed
        lappend charges $charge
    }
    lassign $charges rising falling
    list [expr {$rising / $swing / $capacitance_unit}] [expr {-$falling / $swing / $capacitance_unit}]
}

# written maps cell and pin to the three figures, simulated maps them to the rising and falling values
proc ::soloseed::capacitance::judge {written simulated} {
    variable bound
    variable figures
    set rows {}
    set faults {}
    set worst {}
    dict for {cell pins} $written {
        dict for {pin values} $pins {
            if {![dict exists $simulated $cell $pin]} {
                lappend faults "$cell: input $pin has no simulated capacitance"
                continue
            }
            lassign [dict get $simulated $cell $pin] rise fall
            if {![::soloseed::is_number $rise] || ![::soloseed::is_number $fall]} {
                lappend faults "$cell: input $pin simulates to '$rise' rising and '$fall' falling"
                continue
            }
            foreach figure $figures value [list $rise $fall [expr {($rise + $fall) / 2.0}]] {
                set reference [expr {[dict exists $values $figure] ? [dict get $values $figure] : ""}]
                if {![::soloseed::is_number $reference] || $reference <= 0} {
                    lappend faults "$cell: input $pin $figure is written as '$reference', not a positive number"
                    continue
                }
                set error [expr {$value / $reference - 1.0}]
                set row [dict create cell $cell pin $pin figure $figure written $reference simulated $value error $error]
                lappend rows $row
                if {abs($error) > $bound} {
                    lappend faults [format "%s: input %s %s is written as %.7g but simulates to %.7g (%+.2f%%, bound %.0f%%)" \
                        $cell $pin $figure $reference $value [expr {$error * 100}] [expr {$bound * 100}]]
                }
                if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
                    set worst $row
                }
            }
        }
    }
    dict create rows $rows faults $faults worst $worst
}

# An edge whose charge has not settled fails, unless it is listed with its reason, which is printed; a listed
# edge that settles fails too, so that its listing is removed.
proc ::soloseed::capacitance::settled_or_listed {cell pin edge unsettled what listed} {
    set name [dict get {a rise b fall} $edge]
    set key [list $cell $pin $name]
    if {$unsettled && [dict exists $listed $key]} {
        puts "soloseed: capacitance $cell input $pin, $name: listed miss: $what; [dict get $listed $key]"
    } elseif {$unsettled} {
        ::soloseed::fail "edge $edge: $pin $what"
    } elseif {[dict exists $listed $key]} {
        ::soloseed::fail "edge $edge: $pin is listed as unsettled, but its charge settles within the window: remove the listing"
    }
}

# -listed_unsettled holds {cell pin rise|fall reason} entries, each with a reason
proc ::soloseed::capacitance::listed {entries} {
    set listed {}
    foreach entry $entries {
        lassign $entry cell pin edge reason
        if {[llength $entry] != 4 || $edge ni {rise fall} || [string trim $reason] eq ""} {
            ::soloseed::fail "check_capacitance: a -listed_unsettled entry is {cell pin rise|fall reason}, not '$entry'"
        }
        dict set listed [list $cell $pin $edge] $reason
    }
    return $listed
}

proc ::soloseed::check_capacitance {library args} {
    set options [parse_options check_capacitance {-jobs 1 -build build -listed_unsettled {}} $args]
    set listed [capacitance::listed [dict get $options -listed_unsettled]]
    set limit [dict get $options -jobs]
    if {![string is integer -strict $limit] || $limit < 1} {
        fail "check_capacitance: -jobs must be a positive integer"
    }
    set library_data [capacitance::read_library $library]
    set units [dict get $library_data units]
    lassign [capacitance::plan_cells [dict get $library_data cells] $units] plans idle faults
    capacitance::stop_on_faults $faults $library

    set outcomes [capacitance::run_sessions $plans [dict get $options -build] $limit]
    lassign [capacitance::simulated_values $plans $outcomes $units $listed] written simulated faults

    set judged [capacitance::judge $written $simulated]
    capacitance::print_pins $written [dict get $judged rows] $units
    foreach cell $idle {
        puts "soloseed: capacitance $cell: no input pin, nothing to judge"
    }
    lappend faults {*}[dict get $judged faults]
    capacitance::stop_on_faults $faults $library
    set count [llength [concat {*}[lmap {cell pins} $written {dict keys $pins}]]]
    set summary "soloseed: capacitance of $count input(s) in $library agrees with simulation within [expr {$capacitance::bound * 100}]%"
    if {[llength $idle]} {
        append summary ", and [llength $idle] cell(s) without an input pin have nothing to judge"
    }
    puts $summary
    dict get $judged rows
}

# the points of every written cell, the cells without an input pin, and the faults that keep any cell from
# being simulated
proc ::soloseed::capacitance::plan_cells {cells units} {
    set plans {}
    set idle {}
    set faults {}
    dict for {cell pins} $cells {
        lassign [cell_points $cell $pins $units] points cell_faults
        lappend faults {*}$cell_faults
        if {[llength $points]} {
            dict set plans $cell $points
        } elseif {[llength $cell_faults] == 0} {
            lappend idle $cell
        }
    }
    list $plans $idle $faults
}

proc ::soloseed::capacitance::stop_on_faults {faults library} {
    if {[llength $faults] == 0} {
        return
    }
    foreach fault $faults {
        puts stderr "soloseed: capacitance: $fault"
    }
    ::soloseed::fail "check_capacitance: [llength $faults] fault(s) in $library"
}

# one session per cell, in its own folder under the build
proc ::soloseed::capacitance::run_sessions {plans build limit} {
    set jobs {}
    dict for {cell points} $plans {
        set folder [file normalize [file join $build capacitance [::soloseed::corner_get name] $cell]]
        ::soloseed::session::prepare $folder [deck $cell $points]
        lappend jobs [list $cell $folder]
    }
    ::soloseed::session::run_all $jobs $limit
}

# written and simulated figures per cell and pin, and the faults of failed sessions and points
proc ::soloseed::capacitance::simulated_values {plans outcomes units {listed {}}} {
    set written {}
    set simulated {}
    set faults {}
    dict for {cell points} $plans {
        set run [dict get $outcomes $cell]
        set expected {}
        foreach point $points {
            lappend expected [list CHARGE [dict get $point id] a] [list CHARGE [dict get $point id] b]
        }
        set outcome [::soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
        if {[dict get $outcome status] ne "ok"} {
            lappend faults "$cell: the capacitance session failed at point [dict get $outcome point]: [dict get $outcome reason]"
            continue
        }
        puts [format "soloseed: capacitance of %s simulated in %.1f s" $cell [dict get $run seconds]]
        set found [::soloseed::check_markers [dict get $outcome markers] $expected]
        foreach point $points {
            set pin [dict get $point pin]
            if {[catch {reduce $cell $point $found [dict get $units capacitance] $listed} values]} {
                lappend faults "$cell: input $pin, $values"
                continue
            }
            dict set written $cell $pin [dict get $point written]
            dict set simulated $cell $pin $values
        }
    }
    list $written $simulated $faults
}

# one line per input with each figure written and simulated, in fF
proc ::soloseed::capacitance::print_pins {written rows units} {
    set femto [expr {1e-15 / [dict get $units capacitance]}]
    dict for {cell pins} $written {
        foreach pin [dict keys $pins] {
            set parts {}
            foreach row $rows {
                if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin} {
                    lappend parts [format "%s %.4f fF written, %.4f fF simulated (%+.2f%%)" [dict get $row figure] \
                        [expr {[dict get $row written] / $femto}] [expr {[dict get $row simulated] / $femto}] \
                        [expr {[dict get $row error] * 100}]]
                }
            }
            puts "soloseed: capacitance $cell $pin: [join $parts {, }]"
        }
    }
}
