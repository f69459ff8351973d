namespace eval ::soloseed::sweep {
    variable cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    variable ports {D d SLEEP_B sleep_b Q q VPWR vpwr VPB vpwr VGND 0 VNB 0}
    # bounds as shares of the swing (level, glitch) and of the reference delay (push-out)
    variable level_share 0.1
    variable glitch_share 0.1
    variable push_share 0.1
    variable drive_kohm 2
    variable lead_in 50e-12
    variable max_step 1e-12
    variable fields {trial offset stored crossed delay glitch}
}

# old and new levels of D, and so of Q, for an edge of D
proc ::soloseed::sweep::levels {edge supply} {
    expr {$edge eq "rise" ? [list 0.0 $supply] : [list $supply 0.0]}
}

proc ::soloseed::sweep::passes {kind edge trial reference supply} {
    variable level_share
    variable glitch_share
    variable push_share
    lassign [levels $edge $supply] old new
    set stored [dict get $trial stored]
    if {$kind eq "setup"} {
        expr {abs($stored - $new) <= $level_share * $supply && [dict get $trial crossed] == 1
            && [dict get $trial delay] <= (1 + $push_share) * $reference}
    } else {
        expr {abs($stored - $old) <= $level_share * $supply && [dict get $trial glitch] < $glitch_share * $supply}
    }
}

# verdicts are {offset pass} pairs, and only the unbroken run of passes from the largest offset counts
proc ::soloseed::sweep::find_edge {verdicts} {
    set sorted [lsort -real -decreasing -index 0 $verdicts]
    set largest [lindex $sorted 0 0]
    set least [lindex $sorted end 0]
    if {[llength [lsearch -all -index 1 $sorted 1]] == 0} {
        ::soloseed::fail "no offset from $least to $largest passes"
    }
    if {![lindex $sorted 0 1]} {
        ::soloseed::fail "the largest offset $largest fails, so the sweep does not reach the passing side"
    }
    set edge {}
    foreach verdict $sorted {
        lassign $verdict offset pass
        if {!$pass} {
            return $edge
        }
        set edge $offset
    }
    ::soloseed::fail "every offset from $least to $largest passes, so the edge lies below the sweep"
}

proc ::soloseed::sweep::parse_line {line} {
    variable fields
    if {![regexp {^SOLOSEED_(SWEEP|REFERENCE)((?:\s+[a-z]+=\S*)+)\s*$} $line -> marker rest]} {
        ::soloseed::fail "garbled sweep marker: $line"
    }
    set values {}
    foreach pair $rest {
        lassign [split $pair =] name value
        if {![::soloseed::is_number $value]} {
            ::soloseed::fail "sweep marker has $name '$value', not a number: $line"
        }
        dict set values $name $value
    }
    foreach name $fields {
        if {![dict exists $values $name]} {
            ::soloseed::fail "sweep marker has no $name: $line"
        }
    }
    list $marker $values
}

# trials maps each trial number to its fields, and reference holds the reference transient's, if one was run
proc ::soloseed::sweep::read_markers {log expected with_reference} {
    set trials {}
    set found {}
    set ended 0
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^SOLOSEED_(SWEEP|REFERENCE)} $line]} {
            lassign [parse_line $line] marker values
            if {$marker eq "REFERENCE"} {
                set found $values
                continue
            }
            set trial [dict get $values trial]
            if {[dict exists $trials $trial]} {
                ::soloseed::fail "trial $trial has two markers"
            }
            dict set trials $trial $values
        } elseif {[string match SOLOSEED_END* $line]} {
            set ended 1
        }
    }
    foreach trial $expected {
        if {![dict exists $trials $trial]} {
            ::soloseed::fail "trial $trial has no marker"
        }
    }
    if {$with_reference && $found eq ""} {
        ::soloseed::fail "the reference transient has no marker"
    }
    if {!$ended} {
        ::soloseed::fail "the session never reached its end marker"
    }
    dict create trials $trials reference $found
}

proc ::soloseed::sweep::shape {from to crossing ramp stop} {
    set values [list 0 $from [expr {$crossing - $ramp / 2}] $from [expr {$crossing + $ramp / 2}] $to $stop $to]
    join [lmap value $values {::soloseed::si $value}] " "
}

# crossing times of both edges and the window end, with D before the closing edge in setup and after it in hold
proc ::soloseed::sweep::timing {kind offset setting} {
    variable lead_in
    variable drive_kohm
    set ramp_d [dict get $setting ramp_d]
    set ramp_sleep [dict get $setting ramp_sleep]
    set lag [expr {$kind eq "setup" ? -$offset : $offset}]
    set shift [expr {$lead_in - min($lag - $ramp_d / 2, -$ramp_sleep / 2)}]
    set last [expr {$shift + max($lag + $ramp_d / 2, $ramp_sleep / 2)}]
    set settle [expr {1e-9 + 3 * max($ramp_d, $ramp_sleep) + 6 * $drive_kohm * 1e3 * [dict get $setting load]}]
    dict create d [expr {$shift + $lag}] sleep $shift stop [expr {$last + $settle}]
}

proc ::soloseed::sweep::trial_text {marker trial offset setting} {
    variable max_step
    variable level_share
    set supply [dict get $setting supply]
    set edge [dict get $setting edge]
    lassign [levels $edge $supply] old new
    set times [timing [dict get $setting kind] $offset $setting]
    set stop [dict get $times stop]
    set map [list @TRIAL@ $trial @MARKER@ $marker @OFFSET@ [::soloseed::si $offset] \
        @D_SHAPE@ [shape $old $new [dict get $times d] [dict get $setting ramp_d] $stop] \
        @SLEEP_SHAPE@ [shape $supply 0 [dict get $times sleep] [dict get $setting ramp_sleep] $stop] \
        @STEP@ [::soloseed::si $max_step] @STOP@ [::soloseed::si $stop] \
        @OLD@ [::soloseed::si $old] @NEW@ [::soloseed::si $new] @HALF@ [::soloseed::si [expr {$supply / 2.0}]] \
        @BAND@ [::soloseed::si [expr {$level_share * $supply}]] @DIRECTION@ $edge]
    string map $map [::soloseed::deck_template sweep_point]
}

proc ::soloseed::sweep::instance_ports {subckt} {
    variable ports
    lmap port [dict get $subckt ports] {
        if {![dict exists $ports $port]} {
            ::soloseed::fail "sweep: unexpected port $port of [dict get $subckt source]"
        }
        dict get $ports $port
    }
}

# trials are {number offset} pairs
proc ::soloseed::sweep::deck_text {setting trials reference} {
    variable cell
    set blocks {}
    if {$reference ne ""} {
        lappend blocks [trial_text REFERENCE 0 $reference $setting]
    }
    foreach pair $trials {
        lappend blocks [trial_text SWEEP {*}$pair $setting]
    }
    # the netlist that the library was characterised from, or else the kit SPICE
    set subckt [dict get $setting subckt]
    if {$subckt eq ""} {
        set subckt [::soloseed::read_subckt [::soloseed::kit_get spice] $cell]
    }
    string map [list @KIND@ [dict get $setting kind] @EDGE@ [dict get $setting edge] @CELL@ $cell \
        @MODELS@ [::soloseed::kit_get models] @SECTION@ [dict get $setting process] @TEMP@ [dict get $setting temp] \
        @SUBCKT@ [dict get $subckt text] @SUPPLY@ [::soloseed::si [dict get $setting supply]] \
        @PORTS@ [join [instance_ports $subckt] " "] @LOAD@ [::soloseed::si [dict get $setting load]] \
        @TRIALS@ [join $blocks \n] @COUNT@ [llength $blocks]] [::soloseed::deck_template sweep]
}

proc ::soloseed::sweep::check_session {id result} {
    set log [dict get $result log]
    set offset {}
    foreach line [split $log \n] {
        if {[regexp {^SOLOSEED_BEGIN offset=(\S+)} $line -> begun]} {
            set offset $begun
        } elseif {[regexp $::soloseed::error_pattern $line]} {
            ::soloseed::fail "sweep session $id, offset $offset: [string trim $line]"
        }
    }
    if {[dict get $result exit] ne "0"} {
        ::soloseed::fail "sweep session $id: ngspice exited with [dict get $result exit]"
    }
    return $log
}

# trials are dealt out in turn to at most jobs sessions, and the first also runs the reference
proc ::soloseed::sweep::run {setting trials reference jobs folder} {
    set sessions [expr {min($jobs, [llength $trials])}]
    set shares [lrepeat $sessions {}]
    set index 0
    foreach pair $trials {
        lset shares [expr {$index % $sessions}] end+1 $pair
        incr index
    }
    set work {}
    set expected {}
    for {set session 0} {$session < $sessions} {incr session} {
        set share [lindex $shares $session]
        set given [expr {$session == 0 ? $reference : ""}]
        set place [file join $folder session$session]
        ::soloseed::session::prepare $place [deck_text $setting $share $given]
        lappend work [list $session $place]
        dict set expected $session [list [lmap pair $share {lindex $pair 0}] [expr {$given ne ""}]]
    }
    set trials {}
    set found {}
    dict for {session result} [::soloseed::session::run_all $work $jobs] {
        set log [check_session $session $result]
        set markers [read_markers $log {*}[dict get $expected $session]]
        set trials [dict merge $trials [dict get $markers trials]]
        if {[dict get $markers reference] ne ""} {
            set found [dict get $markers reference]
        }
    }
    dict create trials $trials reference $found
}

proc ::soloseed::sweep::reference_delay {setting fields} {
    set new [lindex [levels [dict get $setting edge] [dict get $setting supply]] 1]
    if {[dict get $fields crossed] != 1} {
        ::soloseed::fail "the reference transient at [dict get $fields offset] s leaves Q at [dict get $fields stored] V, not at $new V"
    }
    dict get $fields delay
}

# offsets, slews and step are in seconds and the load in farads
proc ::soloseed::sweep_edge {kind edge slew_sleep slew_d center step count args} {
    set options [parse_options sweep_edge {-load 5e-15 -supply 1.8 -process tt -temp 25 -jobs 1 -build build -subckt {}} $args]
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        fail "sweep_edge: kind is setup or hold and edge rise or fall, not '$kind' and '$edge'"
    }
    foreach {name value} [list slew_sleep $slew_sleep slew_d $slew_d step $step] {
        if {![is_number $value] || $value <= 0} {
            fail "sweep_edge: $name must be a positive number, not '$value'"
        }
    }
    if {![is_number $center] || ![string is integer -strict $count] || $count < 1} {
        fail "sweep_edge: center must be a number and count a positive integer"
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "sweep_edge: -jobs must be a positive integer"
    }
    set setting [dict create kind $kind edge $edge ramp_sleep [expr {$slew_sleep / 0.6}] ramp_d [expr {$slew_d / 0.6}] \
        load [dict get $options -load] supply [dict get $options -supply] \
        process [dict get $options -process] temp [dict get $options -temp] subckt [dict get $options -subckt]]

    set trials {}
    for {set k [expr {-$count}]} {$k <= $count} {incr k} {
        lappend trials [list $k [expr {$center + $k * $step}]]
    }
    set reference {}
    if {$kind eq "setup"} {
        set reference [expr {1e-9 + 2 * ([dict get $setting ramp_sleep] + [dict get $setting ramp_d])}]
    }
    set folder [file normalize [file join [dict get $options -build] sweep ${kind}_$edge]]
    set found [sweep::run $setting $trials $reference $jobs $folder]

    set delay {}
    if {$kind eq "setup"} {
        set delay [sweep::reference_delay $setting [dict get $found reference]]
    }
    set verdicts {}
    foreach pair $trials {
        set fields [dict get $found trials [lindex $pair 0]]
        set pass [sweep::passes $kind $edge $fields $delay [dict get $setting supply]]
        lappend verdicts [list [dict get $fields offset] $pass]
    }
    dict create edge [sweep::find_edge $verdicts] step $step reference $delay verdicts $verdicts
}

# value and resolution of every bisection, from the characterisation's constraints.tsv
proc ::soloseed::sweep::resolutions {path} {
    set lines [split [string trimright [::soloseed::read_text $path] \n] \n]
    if {[lindex $lines 0] ne [join {cell type related_slew constrained_slew edge value resolution} \t]} {
        ::soloseed::fail "$path: not a table of constraints"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 7 || ![::soloseed::is_number [lindex $fields 5]] || ![::soloseed::is_number [lindex $fields 6]]} {
            ::soloseed::fail "$path:$number: garbled row '$line'"
        }
        lassign $fields cell type related constrained edge value resolution
        dict set found [list $cell $type [format %.6g $related] [format %.6g $constrained] $edge] [list $value $resolution]
    }
    return $found
}

# the written constraint of one edge at the first grid point, and the bisection's resolution there
proc ::soloseed::sweep::written_point {written resolutions cell type edge} {
    foreach arc [dict get $written cells $cell pins [::soloseed::cell_get $cell latch data_in] arcs] {
        if {[dict get $arc type] ne $type} {
            continue
        }
        set table [dict get $arc tables ${edge}_constraint]
        set related [lindex [dict get $table index_1] 0]
        set constrained [lindex [dict get $table index_2] 0]
        set value [::soloseed::constraints::lookup $table $related $constrained]
        set key [list $cell $type [format %.6g $related] [format %.6g $constrained] $edge]
        if {![dict exists $resolutions $key]} {
            ::soloseed::fail "$cell: no bisection of $type $edge at slews $related and $constrained in the characterisation's table"
        }
        lassign [dict get $resolutions $key] bisected resolution
        if {abs($bisected - $value) > 1e-6} {
            ::soloseed::fail "$cell: $type $edge is $value in the library and $bisected in the characterisation's table"
        }
        return [dict create related $related constrained $constrained value $value resolution $resolution]
    }
    ::soloseed::fail "$cell: the written library has no $type on its latch data"
}

# one setup and one hold point of every written latch, each edge, against the offset sweep
proc ::soloseed::check_constraints {library args} {
    set options [parse_options check_constraints {-jobs 1 -build build -char {}} $args]
    set build [dict get $options -build]
    set table [dict get $options -char]
    if {$table eq ""} {
        set table [file join $build char [corner_get name] constraints.tsv]
    }
    set resolutions [sweep::resolutions $table]
    set written [liberty::read_library $library]
    set unit [header_get units time]
    set faults {}
    set count 0
    dict for {cell facts} [dict get $written cells] {
        if {[catch {cell_get $cell latch} latch] || $latch eq ""} {
            continue
        }
        set supply [dict get [rail_map $cell] [dict get [cell_get $cell pins] [dict get $latch data_in] power]]
        foreach {type kind} {setup_falling setup hold_falling hold} {
            foreach edge {rise fall} {
                set point [sweep::written_point $written $resolutions $cell $type $edge]
                set step [expr {[dict get $point resolution] * $unit}]
                set center [expr {[dict get $point value] * $unit}]
                set steps [expr {max(4, int(ceil(2e-12 / $step)))}]
                set result [sweep_edge $kind $edge [expr {[dict get $point related] * $unit}] \
                    [expr {[dict get $point constrained] * $unit}] $center $step $steps \
                    -load [expr {$constraints::load * [header_get units capacitance]}] -supply $supply \
                    -process [corner_get process] -temp [corner_get temp] -jobs [dict get $options -jobs] -build $build \
                    -subckt [cell_get $cell subckt]]
                set difference [expr {([dict get $result edge] - $center) / $step}]
                puts [format "soloseed: %s %s %s at slews %s and %s: bisected %.3f ps, swept %.3f ps in steps of %.4f ps (%+.1f steps)" \
                    $cell $type $edge [dict get $point related] [dict get $point constrained] [expr {$center * 1e12}] \
                    [expr {[dict get $result edge] * 1e12}] [expr {$step * 1e12}] $difference]
                if {abs($difference) > 2.0 + 1e-6} {
                    lappend faults [format "%s %s %s: the sweep finds %.3f ps, %.1f steps from the bisected %.3f ps" \
                        $cell $type $edge [expr {[dict get $result edge] * 1e12}] $difference [expr {$center * 1e12}]]
                }
                incr count
            }
        }
    }
    if {$count == 0} {
        fail "check_constraints: $library holds no latch with setup and hold"
    }
    if {[llength $faults]} {
        foreach fault $faults {
            puts stderr "soloseed: constraints: $fault"
        }
        fail "check_constraints: [llength $faults] fault(s)"
    }
    puts "soloseed: $count bisected setup and hold value(s) agree with the sweep within two steps"
    return $count
}
