namespace eval ::soloseed::power {
    # the default gmin at every junction carries currents of the order of the leakage itself
    variable leakage_gmin 1e-15
    variable deck_gmin 1e-12
    # a leakage current below this in magnitude is written as 0: the decaps give +8.7e-19 A and -8.7e-19 A
    # (2 to the power -60), rounding noise of either sign that would make a negative leakage_power
    variable current_resolution 1e-16
}

# the sources whose current is power: each power pin under itself, each n-well under the power pin it biases
proc ::soloseed::power::sources {cell} {
    set pg_pins [::soloseed::cell_get $cell pg_pins]
    set rails [::soloseed::rail_map $cell]
    set sources {}
    dict for {pin facts} $pg_pins {
        switch [dict get $facts type] {
            primary_power - backup_power { set owner $pin }
            nwell - deepnwell { set owner [well_owner $cell $pin] }
            default { continue }
        }
        dict set sources $pin [dict create owner $owner volts [dict get $rails $pin]]
    }
    return $sources
}

proc ::soloseed::power::well_owner {cell well} {
    set owners {}
    dict for {pin facts} [::soloseed::cell_get $cell pg_pins] {
        if {[dict get $facts bias] eq $well && [dict get $facts type] in {primary_power backup_power}} {
            lappend owners $pin
        }
    }
    if {[llength $owners] != 1} {
        ::soloseed::fail "$cell: n-well $well is the related_bias_pin of [llength $owners] power pins, so its power has no one pin to go under"
    }
    lindex $owners 0
}

proc ::soloseed::power::power_pins {cell} {
    set pins {}
    dict for {pin facts} [::soloseed::cell_get $cell pg_pins] {
        if {[dict get $facts type] in {primary_power backup_power}} {
            lappend pins $pin
        }
    }
    return $pins
}

# energy in capacitive_load_unit times voltage_unit squared, leakage in leakage_power_unit
proc ::soloseed::power::energy_unit {} {
    set volts [header_unit voltage_unit]
    expr {[::soloseed::header_get units capacitance] * $volts * $volts}
}

proc ::soloseed::power::leakage_unit {} {
    header_unit leakage_power_unit
}

proc ::soloseed::power::header_unit {name} {
    ::soloseed::liberty::unit_scale $name [::soloseed::header_get attributes $name] [::soloseed::header_get path]
}

# the meas lines and marker fields of every source's charge over a window, and its current at the operating
# point that starts the transient
proc ::soloseed::power::window_measures {cell from to} {
    set lines {}
    set fields {}
    foreach pin [dict keys [sources $cell]] {
        lappend lines "meas tran q_$pin integ i(vrail_$pin) from=$from to=$to" \
            "meas tran i_$pin find i(vrail_$pin) at=0"
        lappend fields "q_$pin=\$&q_$pin" "i_$pin=\$&i_$pin"
    }
    lappend fields "window=[::soloseed::si [expr {$to - $from}]]"
    list [join $lines \n] [join $fields " "]
}

# the energy each power pin draws on one edge, less its leakage over the window; the output's rail also loses
# the load's C V squared on a rising edge. The leakage is the current of the transient's operating point, which
# differs from that of the state where a latch's window opens by picowatts, a millionth of the energy.
proc ::soloseed::power::edge_energy {cell fields {load 0} {output {}}} {
    set unit [energy_unit]
    set energies {}
    foreach pin [power_pins $cell] {
        dict set energies $pin 0.0
    }
    dict for {pin source} [sources $cell] {
        foreach name [list q_$pin i_$pin window] {
            if {![dict exists $fields $name] || ![::soloseed::is_number [dict get $fields $name]]} {
                ::soloseed::fail "no $name for the energy of $pin"
            }
        }
        set charge [expr {-([dict get $fields q_$pin] - [dict get $fields i_$pin] * [dict get $fields window])}]
        dict set energies [dict get $source owner] [expr {[dict get $energies [dict get $source owner]]
            + [dict get $source volts] * $charge}]
    }
    if {$output ne ""} {
        lassign [::soloseed::pin_swing $cell $output] low high
        set rail [dict get [::soloseed::cell_get $cell pins] $output power]
        dict set energies $rail [expr {[dict get $energies $rail] - $load * ($high - $low) * $high}]
    }
    dict map {pin energy} $energies {expr {$energy / $unit}}
}

# rise and fall energy of an arc point at a slew by the output's own edge, with the leakage of its states
proc ::soloseed::power::arc_energy {cell arc edges load leakage slew} {
    set rises [expr {[dict get $arc type] eq "rising_edge" ? 1 : [::soloseed::output_rises [dict get $arc sense]]}]
    set rising_edge [expr {$rises ? "a" : "b"}]
    set falling_edge [expr {$rises ? "b" : "a"}]
    set latch [expr {[dict get $arc type] eq "rising_edge"}]
    set energies {}
    foreach name {rise fall} edge [list $rising_edge $falling_edge] {
        lassign [arc_edge_states $cell $arc $edge] start final
        set ramp [edge_ramp $cell [dict create slew $slew] $latch $edge]
        if {$name eq "rise"} {
            dict set energies $name [split_energy $cell [dict get $edges $edge] $leakage $start $final $ramp $load [dict get $arc to]]
        } else {
            dict set energies $name [split_energy $cell [dict get $edges $edge] $leakage $start $final $ramp]
        }
    }
    return $energies
}

# An input edge that changes the cell's DC current (the bleeder's SHORT) would make the energy grow with the
# window, so the leakage taken off the window's charge is the starting state's up to the input's 50% crossing,
# half the ramp after the window opens, and the final state's after it. The transient's own starting current
# stays the reference, and the final one is it plus the difference of the two states' leakage, so the two
# gmin values of the leakage points and the transient cancel.
proc ::soloseed::power::split_energy {cell fields leakage start final ramp {load 0} {output {}}} {
    set energies [edge_energy $cell $fields $load $output]
    set after [expr {[dict get $fields window] - $ramp / 2.0}]
    if {$after < 0} {
        ::soloseed::fail "$cell: the energy window of [dict get $fields window] s closes before the input's 50% crossing"
    }
    set before [state_values $cell $leakage $start]
    set later [state_values $cell $leakage $final]
    set scale [expr {[leakage_unit] * $after / [energy_unit]}]
    dict map {pin energy} $energies {
        expr {$energy - ([dict get $later $pin] - [dict get $before $pin]) * $scale}
    }
}

# the full ramp of an edge: a latch's plan ramps every edge at the rising edge's ramp
proc ::soloseed::power::edge_ramp {cell point latch edge} {
    set direction [expr {$latch || $edge eq "a" ? "rise" : "fall"}]
    ::soloseed::ramp_time [dict get $point slew] $direction
}

# the leakage state of the given input values and held value, as leakage_states makes it
proc ::soloseed::power::find_state {cell inputs held} {
    foreach state [leakage_states $cell] {
        if {[dict get $state held] ne $held || [dict size [dict get $state inputs]] != [dict size $inputs]} {
            continue
        }
        set same 1
        dict for {pin value} $inputs {
            if {![dict exists $state inputs $pin] || [dict get $state inputs $pin] != $value} {
                set same 0
            }
        }
        if {$same} {
            return $state
        }
    }
    ::soloseed::fail "$cell: no leakage state has inputs $inputs and held value '$held'"
}

# each power pin's leakage in a state, from a list of when and values
proc ::soloseed::power::state_values {cell leakage state} {
    set when [state_when $cell $state]
    foreach item $leakage {
        if {[dict get $item when] eq $when} {
            set values [dict get $item values]
            foreach pin [power_pins $cell] {
                if {![dict exists $values $pin] || ![::soloseed::is_number [dict get $values $pin]]} {
                    ::soloseed::fail "$cell: the leakage of state '$when' has no value of $pin"
                }
            }
            return $values
        }
    }
    ::soloseed::fail "$cell: no leakage of state '$when', which an edge starts or ends in"
}

# the states before and after an arc's edge; edge a raises the arc's input and edge b lowers it, and a clock
# edge opens the latch on a stored 0 with its data at 1 in edge a and the reverse in edge b
proc ::soloseed::power::arc_edge_states {cell arc edge} {
    set high [expr {$edge eq "a"}]
    set from [dict get $arc from]
    if {[dict get $arc type] eq "rising_edge"} {
        set latch [::soloseed::cell_get $cell latch]
        set data [dict create [dict get $latch data_in] $high]
        return [list [find_state $cell [dict merge $data [list $from 0]] [expr {!$high}]] \
            [find_state $cell [dict merge $data [list $from 1]] {}]]
    }
    set when [dict get $arc when]
    list [find_state $cell [dict merge $when [list $from [expr {!$high}]]] {}] \
        [find_state $cell [dict merge $when [list $from $high]] {}]
}

# the states before and after an input point's edge, as input_edges drives them
proc ::soloseed::power::input_edge_states {cell state edge} {
    set high [expr {$edge eq "a"}]
    switch [dict get $state kind] {
        held {
            set held [dict get $state held]
            set pin [dict get $state pin]
            return [list [find_state $cell [dict merge $held [list $pin [expr {!$high}]]] {}] \
                [find_state $cell [dict merge $held [list $pin $high]] {}]]
        }
        enable {
            set latch [::soloseed::cell_get $cell latch]
            set stored [dict get $state stored]
            set data [list [dict get $latch data_in] $stored]
            set closed [find_state $cell [dict merge $data [list [dict get $latch enable] 0]] $stored]
            set open [find_state $cell [dict merge $data [list [dict get $latch enable] 1]] {}]
            return [expr {$high ? [list $closed $open] : [list $open $closed]}]
        }
        closed {
            set latch [::soloseed::cell_get $cell latch]
            set enable [list [dict get $latch enable] 0]
            set old [expr {!$high}]
            return [list [find_state $cell [dict merge $enable [list [dict get $latch data_in] $old]] $old] \
                [find_state $cell [dict merge $enable [list [dict get $latch data_in] $high]] $old]]
        }
    }
}

# every combination of the inputs, and for a latch each value that its state can hold while it is closed
proc ::soloseed::power::leakage_states {cell} {
    set inputs {}
    dict for {pin facts} [::soloseed::cell_get $cell pins] {
        if {[dict get $facts direction] eq "input"} {
            lappend inputs $pin
        }
    }
    set latch [::soloseed::cell_get $cell latch]
    set states {}
    foreach values [combinations $inputs] {
        if {$latch eq ""} {
            lappend states [dict create inputs $values held {}]
        } elseif {[dict get $values [dict get $latch enable]]} {
            lappend states [dict create inputs $values held {} stored [dict get $values [dict get $latch data_in]]]
        } else {
            foreach stored {0 1} {
                lappend states [dict create inputs $values held $stored stored $stored]
            }
        }
    }
    return $states
}

proc ::soloseed::power::combinations {pins} {
    if {[llength $pins] == 0} {
        return [list {}]
    }
    set rest [combinations [lrange $pins 1 end]]
    set found {}
    foreach value {0 1} {
        foreach values $rest {
            lappend found [dict merge [dict create [lindex $pins 0] $value] $values]
        }
    }
    return $found
}

# the state as a Liberty when, the latch's output pin standing for the value it holds
proc ::soloseed::power::state_when {cell state} {
    set terms {}
    dict for {pin value} [dict get $state inputs] {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    if {[dict exists $state stored]} {
        set output [latch_output $cell]
        lappend terms [expr {[dict get $state stored] ? $output : "!$output"}]
    }
    join $terms &
}

proc ::soloseed::power::latch_output {cell} {
    set state [dict get [::soloseed::cell_get $cell latch] state]
    dict for {pin function} [::soloseed::cell_get $cell functions] {
        if {[string trim $function "() "] eq $state} {
            return $pin
        }
    }
    ::soloseed::fail "$cell: no output follows the latch state $state"
}

# the value each output must show in a state
proc ::soloseed::power::expected_outputs {cell state} {
    set values [dict get $state inputs]
    set latch [::soloseed::cell_get $cell latch]
    if {$latch ne ""} {
        dict set values [dict get $latch state] [dict get $state stored]
        dict set values [dict get $latch state_n] [expr {![dict get $state stored]}]
    }
    set expected {}
    dict for {pin function} [::soloseed::cell_get $cell functions] {
        dict set expected $pin [::soloseed::supply::evaluate $function $values]
    }
    return $expected
}

# one operating point; a held state is found from the nodeset that the deck's parameters give
proc ::soloseed::power::leakage_point_text {cell point} {
    set state [dict get $point state]
    set lines [list "echo SOLOSEED_BEGIN point=[dict get $point id]"]
    dict for {pin value} [dict get $state inputs] {
        set level [::soloseed::si [::soloseed::held_level $cell $pin $value]]
        lappend lines "alter @vpin_$pin\[pwl\] = \[ 0 $level 1 $level \]"
    }
    lappend lines op
    set fields [list "point=[dict get $point id]" edge=op]
    dict for {pin facts} [::soloseed::cell_get $cell pins] {
        if {[dict get $facts direction] eq "output"} {
            lappend fields "level_$pin=\$&v($pin)"
        }
    }
    foreach pin [dict keys [::soloseed::rail_map $cell]] {
        lappend fields "i_$pin=\$&vrail_$pin#branch"
    }
    lappend lines "echo SOLOSEED_LEAK [join $fields { }]" "destroy all"
    join $lines \n
}

# leakage points run first at the low gmin, held states grouped by their stored value so that the nodeset
# changes at most once, and gmin goes back to the deck's before the first transient. Held states have a
# session of their own, because a nodeset in the netlist moves the operating point of every transient
# (measured: a latch slew of 58.4077 ps becomes 58.4009 ps).
proc ::soloseed::power::leakage_blocks {cell points} {
    variable leakage_gmin
    variable deck_gmin
    if {[llength $points] == 0} {
        return {}
    }
    set blocks [list "option gmin=$leakage_gmin"]
    set current [first_held $points]
    foreach point $points {
        set held [dict get $point state held]
        if {$held ne "" && $held ne $current} {
            lappend blocks {*}[nodeset_change $cell $held] "option gmin=$leakage_gmin"
            set current $held
        }
        lappend blocks [leakage_point_text $cell $point]
    }
    lappend blocks "option gmin=$deck_gmin"
    join $blocks \n
}

proc ::soloseed::power::first_held {points} {
    foreach point $points {
        if {[dict get $point state held] ne ""} {
            return [dict get $point state held]
        }
    }
    return {}
}

# the netlist lines that hold a latch's storage nodes at a stored value while an operating point is solved
proc ::soloseed::power::nodeset_lines {cell points} {
    set held [first_held $points]
    if {$held eq ""} {
        return {}
    }
    set storage [storage_nodes $cell]
    if {$storage eq ""} {
        return {}
    }
    lassign $storage node node_n
    lassign [held_levels $cell $held] level level_n
    list ".param soloseed_held=$level soloseed_held_n=$level_n" \
        ".nodeset v(xdut.$node)={soloseed_held} v(xdut.$node_n)={soloseed_held_n}"
}

proc ::soloseed::power::storage_nodes {cell} {
    set latch [::soloseed::cell_get $cell latch]
    expr {[dict exists $latch storage] ? [dict get $latch storage] : {}}
}

proc ::soloseed::power::held_levels {cell stored} {
    set swing [::soloseed::pin_swing $cell [latch_output $cell]]
    list [::soloseed::si [lindex $swing [expr {$stored ? 1 : 0}]]] [::soloseed::si [lindex $swing [expr {$stored ? 0 : 1}]]]
}

# reset builds the circuit again with the new parameters, and with the options of the netlist
proc ::soloseed::power::nodeset_change {cell stored} {
    if {[storage_nodes $cell] eq ""} {
        return {}
    }
    lassign [held_levels $cell $stored] level level_n
    list "alterparam soloseed_held=$level" "alterparam soloseed_held_n=$level_n" reset
}

# each power pin's leakage in a state, the n-well's under the pin it biases, with each source's current below
# the resolution taken as 0; a state whose outputs differ from its own values is an error
proc ::soloseed::power::reduce_leakage {cell state fields} {
    variable current_resolution
    dict for {pin value} [expected_outputs $cell $state] {
        if {![dict exists $fields level_$pin]} {
            ::soloseed::fail "state [state_when $cell $state]: no level of $pin"
        }
        set level [dict get $fields level_$pin]
        if {![::soloseed::settled $level [::soloseed::pin_swing $cell $pin] $value]} {
            ::soloseed::fail "state [state_when $cell $state]: $pin is at $level V, not at its [expr {$value ? {high} : {low}}] rail"
        }
    }
    set unit [leakage_unit]
    set values {}
    foreach pin [power_pins $cell] {
        dict set values $pin 0.0
    }
    dict for {pin source} [sources $cell] {
        if {![dict exists $fields i_$pin] || ![::soloseed::is_number [dict get $fields i_$pin]]} {
            ::soloseed::fail "state [state_when $cell $state]: no current of $pin"
        }
        set owner [dict get $source owner]
        set current [dict get $fields i_$pin]
        if {abs($current) < $current_resolution} {
            set current 0.0
        }
        dict set values $owner [expr {[dict get $values $owner] - [dict get $source volts] * $current / $unit}]
    }
    return $values
}

# inputs whose edges leave the output still: a latch's enable while its data equals the stored value and its data
# while it is closed, and on other cells every input in each state of the others where the function ignores it
proc ::soloseed::power::input_states {cell} {
    set latch [::soloseed::cell_get $cell latch]
    if {$latch ne ""} {
        set enable [dict get $latch enable]
        set data [dict get $latch data_in]
        return [list [dict create pin $enable when "$data&[latch_output $cell]" kind enable stored 1] \
            [dict create pin $enable when "!$data&![latch_output $cell]" kind enable stored 0] \
            [dict create pin $data when "!$enable" kind closed]]
    }
    set inputs {}
    dict for {pin facts} [::soloseed::cell_get $cell pins] {
        if {[dict get $facts direction] eq "input"} {
            lappend inputs $pin
        }
    }
    set states {}
    foreach pin $inputs {
        foreach values [combinations [lsearch -all -inline -not -exact $inputs $pin]] {
            if {[ignored $cell $pin $values]} {
                set when [join [lmap {other value} $values {expr {$value ? $other : "!$other"}}] &]
                lappend states [dict create pin $pin when $when kind held held $values]
            }
        }
    }
    return $states
}

proc ::soloseed::power::ignored {cell pin values} {
    dict for {output function} [::soloseed::cell_get $cell functions] {
        if {[::soloseed::supply::evaluate $function [dict merge $values [list $pin 0]]]
                != [::soloseed::supply::evaluate $function [dict merge $values [list $pin 1]]]} {
            return 0
        }
    }
    return 1
}

# the kit's input transitions of a pin, those of its first arc, or of the cell's first arc for a pin that
# starts none; a cell without arcs takes the index of the pin's own energy table in the kit
proc ::soloseed::power::input_index {cell pin} {
    set arcs [::soloseed::cell_get $cell arcs]
    foreach arc $arcs {
        if {[dict get $arc from] eq $pin} {
            return [dict get $arc index_1]
        }
    }
    if {[llength $arcs]} {
        return [dict get [lindex $arcs 0] index_1]
    }
    set kit_cell [::soloseed::cell_get $cell kit_cell]
    foreach grid [::soloseed::kit_grids $kit_cell] {
        if {[dict get $grid pin] eq $pin && [dict get $grid timing_type] eq "internal_power"
                && [llength [dict get $grid index_1]] >= 2} {
            return [dict get $grid index_1]
        }
    }
    ::soloseed::fail "$cell: input $pin starts no arc, and kit cell $kit_cell has no energy table of $pin with two or more transitions"
}

# the outputs of a cell; the bleeder and the decaps have none
proc ::soloseed::power::outputs {cell} {
    dict keys [::soloseed::cell_get $cell functions]
}

# the load of the input points: the first load of the first arc, none on a cell without outputs
proc ::soloseed::power::input_load {cell} {
    if {[llength [outputs $cell]] == 0} {
        return 0
    }
    lindex [dict get [lindex [::soloseed::cell_get $cell arcs] 0] index_2] 0
}

proc ::soloseed::power::input_points {cell first_id} {
    set points {}
    set number 0
    foreach state [input_states $cell] {
        set load [input_load $cell]
        foreach slew [input_index $cell [dict get $state pin]] {
            lappend points [dict create id [expr {$first_id + [llength $points]}] kind input input $number \
                slew $slew load $load]
        }
        incr number
    }
    return $points
}

proc ::soloseed::power::output_pin {cell} {
    set outputs [dict keys [::soloseed::cell_get $cell functions]]
    if {[llength $outputs] != 1} {
        ::soloseed::fail "$cell: input energy is measured on cells of one output, not [llength $outputs]"
    }
    lindex $outputs 0
}

# the sources, window and timing of each edge of an input point; edge a raises the pin and edge b lowers it.
# A factor above 1 stretches each window for a second simulation.
proc ::soloseed::power::input_edges {cell state point {factor 1.0}} {
    set edges {}
    switch [dict get $state kind] {
        held {
            foreach edge {a b} {
                set plan [::soloseed::edge_plan $cell $point $edge]
                set plan [stretch $plan [dict get $plan t1] $factor]
                dict set edges $edge [dict create plan $plan from [dict get $plan t1] until [dict get $plan stop] \
                    setup [::soloseed::source_setup $cell [dict get $state pin] [dict get $state held] $plan $edge]]
            }
        }
        enable {
            set stored [dict get $state stored]
            set plan [::soloseed::latch::plan $cell $point]
            set opening [stretch $plan [dict get $plan open] $factor]
            dict set edges a [dict create plan $opening from [dict get $plan open] until [dict get $opening stop] \
                setup [join [::soloseed::latch::sources $cell $opening $stored $stored 1] \n]]
            set until [expr {[dict get $plan t1] + $factor * ([dict get $plan open] - [dict get $plan t1])}]
            set closing [stretch $plan [dict get $plan t1] 1.0 $until]
            dict set edges b [dict create plan $closing from [dict get $plan t1] until $until \
                setup [join [::soloseed::latch::sources $cell $closing $stored $stored 0] \n]]
        }
        closed {
            set plan [::soloseed::latch::closed_plan $cell $point]
            set plan [stretch $plan [dict get $plan data] $factor]
            foreach {edge old new} {a 0 1 b 1 0} {
                dict set edges $edge [dict create plan $plan from [dict get $plan data] until [dict get $plan stop] \
                    setup [join [::soloseed::latch::sources $cell $plan $old $new 0] \n]]
            }
        }
    }
    return $edges
}

# a plan whose window from start is factor times longer, or reaches until, with the run and steps to match
proc ::soloseed::power::stretch {plan start factor {until {}}} {
    if {$until eq ""} {
        set until [expr {$start + $factor * ([dict get $plan stop] - $start)}]
    }
    set stop [expr {max([dict get $plan stop], $until)}]
    if {$stop == [dict get $plan stop]} {
        return $plan
    }
    dict merge $plan [dict create stop $stop run [expr {$stop * 1.001}] tstep [expr {$stop / 1000.0}] \
        tmax [expr {min([dict get $plan tmax], $stop / 100.0)}]]
}

# a cell without outputs has no load and no level to watch, and its input's charge gives the pin's capacitance
proc ::soloseed::power::input_point_text {cell point} {
    set state [lindex [input_states $cell] [dict get $point input]]
    if {[llength [outputs $cell]] == 0} {
        set map [list @ID@ [dict get $point id] @FROM@ [dict get $state pin]]
        set template input_point_bare
    } else {
        set map [list @ID@ [dict get $point id] @TO@ [output_pin $cell] \
            @LOAD@ [::soloseed::si [expr {[dict get $point load] * [::soloseed::header_get units capacitance]}]]]
        set template input_point
    }
    dict for {edge facts} [input_edges $cell $state $point] {
        set upper [string toupper $edge]
        set plan [dict get $facts plan]
        set from [::soloseed::si [dict get $facts from]]
        set until [::soloseed::si [dict get $facts until]]
        lassign [window_measures $cell $from $until] lines fields
        lappend map @SETUP_$upper@ [dict get $facts setup] @TSTEP_$upper@ [::soloseed::si [dict get $plan tstep]] \
            @TRUN_$upper@ [::soloseed::si [dict get $plan run]] @TMAX_$upper@ [::soloseed::si [dict get $plan tmax]] \
            @FROM_$upper@ $from @UNTIL_$upper@ $until @ENERGY_$upper@ $lines @ENERGY_FIELDS_$upper@ $fields
    }
    string map $map [::soloseed::deck_template $template]
}

# the output must stay at its rail through both windows; the edges' fields are kept for their energy, which
# needs the leakage of every state
proc ::soloseed::power::check_input {cell point edges} {
    set state [lindex [input_states $cell] [dict get $point input]]
    if {[llength [outputs $cell]] == 0} {
        return $edges
    }
    set output [output_pin $cell]
    set swing [::soloseed::pin_swing $cell $output]
    foreach {edge name} {a rise b fall} {
        set fields [dict get $edges $edge]
        set value [still_value $cell $state $edge]
        foreach level {level_start level_end level_low level_high} {
            if {![::soloseed::settled [dict get $fields $level] $swing $value]} {
                ::soloseed::fail "input $name of [dict get $state pin] in state [dict get $state when]: output $output moves to [dict get $fields $level] V ($level)"
            }
        }
    }
    return $edges
}

# the rise and fall energy of an input point from its edges' fields and the leakage of its states
proc ::soloseed::power::input_energy {cell point edges leakage} {
    set state [lindex [input_states $cell] [dict get $point input]]
    set values {}
    foreach {edge name} {a rise b fall} {
        lassign [input_edge_states $cell $state $edge] start final
        dict set values $name [split_energy $cell [dict get $edges $edge] $leakage $start $final \
            [edge_ramp $cell $point [expr {[dict get $state kind] ne "held"}] $edge]]
    }
    return $values
}

# the input pin's rise and fall capacitance from its charge on the two edges of an input point
proc ::soloseed::power::input_capacitance {cell pin edges} {
    lassign [::soloseed::pin_swing $cell $pin] low high
    set unit [::soloseed::header_get units capacitance]
    set rise [expr {-[dict get $edges a charge]}]
    set fall [dict get $edges b charge]
    if {$rise <= 0 || $fall <= 0} {
        ::soloseed::fail "input $pin draws no charge on an edge (rising $rise, falling $fall)"
    }
    list [expr {$rise / ($high - $low) / $unit}] [expr {$fall / ($high - $low) / $unit}]
}

proc ::soloseed::power::still_value {cell state edge} {
    switch [dict get $state kind] {
        held {
            set output [output_pin $cell]
            ::soloseed::supply::evaluate [dict get [::soloseed::cell_get $cell functions] $output] \
                [dict merge [dict get $state held] [list [dict get $state pin] 0]]
        }
        enable { dict get $state stored }
        closed { expr {$edge eq "a" ? 0 : 1} }
    }
}

# the states that need no stored value, or the held ones by stored value
proc ::soloseed::power::leakage_points {cell held} {
    set states {}
    foreach state [leakage_states $cell] {
        if {($held && [dict get $state held] ne "") || (!$held && [dict get $state held] eq "")} {
            lappend states $state
        }
    }
    if {$held} {
        set states [lsort -command [list apply {{a b} {expr {[dict get $b held] - [dict get $a held]}}}] $states]
    }
    set points {}
    foreach state $states {
        lappend points [dict create id [llength $points] kind leakage state $state]
    }
    return $points
}

# rise and fall energy tables of each power pin on the arc's kit grid
proc ::soloseed::power::arc_tables {cell arc arc_state} {
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    set energy [dict get $arc_state energy]
    set tables {}
    foreach pin [power_pins $cell] {
        foreach edge {rise fall} {
            set rows {}
            foreach slew $index_1 {
                set row {}
                foreach load $index_2 {
                    set key [::soloseed::grid::key $slew $load]
                    if {![dict exists $energy $key $edge $pin]} {
                        ::soloseed::fail "$cell [::soloseed::arc_name $arc]: no $edge energy of $pin at slew $slew, load $load"
                    }
                    lappend row [dict get $energy $key $edge $pin]
                }
                lappend rows $row
            }
            dict set tables $pin ${edge}_power $rows
        }
    }
    dict create index_1 $index_1 index_2 $index_2 tables $tables
}

# each input state's rise and fall energy of each power pin over the pin's kit input transitions
proc ::soloseed::power::input_tables {cell simulated} {
    set groups {}
    set number 0
    foreach state [input_states $cell] {
        set index [input_index $cell [dict get $state pin]]
        set tables {}
        foreach pin [power_pins $cell] {
            foreach edge {rise fall} {
                set values {}
                foreach slew $index {
                    set key [::soloseed::grid::key $slew 0]
                    if {![dict exists $simulated $number $key $edge $pin]} {
                        ::soloseed::fail "$cell: no $edge energy of $pin for input [dict get $state pin] at slew $slew"
                    }
                    lappend values [dict get $simulated $number $key $edge $pin]
                }
                dict set tables $pin ${edge}_power $values
            }
        }
        lappend groups [dict create pin [dict get $state pin] when [dict get $state when] index_1 $index tables $tables]
        incr number
    }
    return $groups
}
