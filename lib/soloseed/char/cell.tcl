namespace eval ::soloseed {
    variable cells {}
    variable cell_order {}
}

namespace eval ::soloseed::cell {}

proc ::soloseed::define_cell {name args} {
    variable cells
    variable cell_order
    set options [parse_options define_cell {
        -netlist spice -pg_pins {} -pins {} -functions {} -isolation {} -always_on false
        -drive_kohm 15 -kit_cell {} -area {} -rail_map {} -level_shifter {} -latch {} -joined {} -footprint {}
    } $args {-pg_pins -pins}]
    set subckt [cell_netlist $name [dict get $options -netlist] [dict get $options -joined]]
    set pg_pins [cell::pg_pins $name [dict get $options -pg_pins]]
    set pins [cell::pins $name $pg_pins [dict get $options -pins]]
    cell::check_ports $name [dict get $subckt ports] $pg_pins $pins
    set functions [dict get $options -functions]
    cell::check_functions $name $pins $functions
    set isolation [dict get $options -isolation]
    cell::check_isolation $name $pins $isolation

    set rail_map [cell_rail_map $name $pg_pins [dict get $options -rail_map]]
    set level_shifter [cell_level_shifter $name $pg_pins $pins [dict get $options -level_shifter]]
    set latch [cell_latch $name $pins $functions [dict get $options -latch]]

    set always_on [cell::always_on $name $pins [dict get $options -always_on]]
    set area [cell::area $name [dict get $options -area]]
    set footprint [cell::footprint $name [dict get $options -footprint]]
    set kit_cell [dict get $options -kit_cell]
    if {$kit_cell eq ""} {
        set kit_cell $name
    }
    if {![is_number [dict get $options -drive_kohm]] || [dict get $options -drive_kohm] <= 0} {
        fail "define_cell $name: -drive_kohm must be a positive number"
    }

    if {$name ni $cell_order} {
        lappend cell_order $name
    }
    dict set cells $name [dict create name $name subckt $subckt pg_pins $pg_pins pins $pins \
        functions $functions isolation $isolation level_shifter $level_shifter latch $latch rail_map $rail_map always_on [dict get $always_on cell] \
        always_on_pins [dict get $always_on pins] \
        area $area footprint $footprint kit_cell $kit_cell drive_kohm [dict get $options -drive_kohm] arcs {} constraints {}]
    return $name
}

# each pg_pin's type, voltage_name and related_bias_pin, which must be a well pg_pin
proc ::soloseed::cell::pg_pins {name entries} {
    set pg_pins {}
    foreach entry $entries {
        lassign $entry pin type voltage_name bias
        if {$type ni {primary_power primary_ground backup_power backup_ground nwell pwell deepnwell deeppwell}} {
            ::soloseed::fail "define_cell $name: pg_pin $pin has pg_type '$type'"
        }
        if {$voltage_name eq ""} {
            set voltage_name $pin
        }
        dict set pg_pins $pin [dict create type $type voltage_name $voltage_name bias $bias]
    }
    set pg_names [dict keys $pg_pins]
    dict for {pin facts} $pg_pins {
        set bias [dict get $facts bias]
        if {$bias ne "" && ($bias ni $pg_names || [dict get $pg_pins $bias type] ni {nwell pwell deepnwell deeppwell})} {
            ::soloseed::fail "define_cell $name: pg_pin $pin has related_bias_pin '$bias', which is no well pg_pin of the cell"
        }
    }
    return $pg_pins
}

# each pin's direction and related power and ground pg_pins
proc ::soloseed::cell::pins {name pg_pins entries} {
    set pg_names [dict keys $pg_pins]
    set pins {}
    foreach entry $entries {
        lassign $entry pin direction power ground
        if {$direction ni {input output}} {
            ::soloseed::fail "define_cell $name: pin $pin has direction '$direction'"
        }
        foreach rail [list $power $ground] {
            if {$rail ni $pg_names} {
                ::soloseed::fail "define_cell $name: pin $pin is related to '$rail', which is no pg_pin of the cell"
            }
        }
        dict set pins $pin [dict create direction $direction power $power ground $ground]
    }
    return $pins
}

# netlist ports and declared pins must match one to one
proc ::soloseed::cell::check_ports {name ports pg_pins pins} {
    set pg_names [dict keys $pg_pins]
    foreach port $ports {
        if {$port ni $pg_names && ![dict exists $pins $port]} {
            ::soloseed::fail "define_cell $name: netlist port $port is neither a pin nor a pg_pin"
        }
    }
    foreach pin [concat $pg_names [dict keys $pins]] {
        if {$pin ni $ports} {
            ::soloseed::fail "define_cell $name: unknown pin $pin (the netlist has [join $ports {, }])"
        }
    }
}

# a function for each output, and none for inputs
proc ::soloseed::cell::check_functions {name pins functions} {
    foreach {pin function} $functions {
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "output"} {
            ::soloseed::fail "define_cell $name: a function is given for $pin, which is no output"
        }
    }
    foreach pin [dict keys $pins] {
        if {[dict get $pins $pin direction] eq "output" && ![dict exists $functions $pin]} {
            ::soloseed::fail "define_cell $name: output $pin has no function"
        }
    }
}

proc ::soloseed::cell::check_isolation {name pins isolation} {
    if {$isolation eq ""} {
        return
    }
    foreach key {enable enable_state condition data clamp output} {
        if {![dict exists $isolation $key]} {
            ::soloseed::fail "define_cell $name: -isolation needs $key"
        }
    }
    if {[dict get $isolation clamp] ni {0 1 latch}} {
        ::soloseed::fail "define_cell $name: clamp is 0, 1 or latch"
    }
    foreach key {enable data output} {
        if {![dict exists $pins [dict get $isolation $key]]} {
            ::soloseed::fail "define_cell $name: isolation $key pin [dict get $isolation $key] is unknown"
        }
    }
    if {[dict get $isolation enable_state] ni {0 1}} {
        ::soloseed::fail "define_cell $name: isolation enable_state is 0 or 1"
    }
}

# true for a cell that is always on whole, or the list of its pins that are
proc ::soloseed::cell::always_on {name pins given} {
    if {[string is boolean -strict $given]} {
        return [dict create cell [string is true $given] pins {}]
    }
    foreach pin $given {
        if {![dict exists $pins $pin]} {
            ::soloseed::fail "define_cell $name: -always_on is true, false or a list of pins, and $pin is no pin of the cell"
        }
    }
    dict create cell 0 pins [lsort -unique $given]
}

# the given area, or the cell's area in the kit's LEF
proc ::soloseed::cell::area {name given} {
    if {$given ne ""} {
        return $given
    }
    ::soloseed::lef_area [::soloseed::kit_get lef] $name
}

# the footprint is written between quotes, so it can hold no quote, backslash or space
proc ::soloseed::cell::footprint {name given} {
    if {[regexp {["\\\s]} $given]} {
        ::soloseed::fail "define_cell $name: -footprint is a name without quotes, backslashes or spaces, not '$given'"
    }
    return $given
}

# the schematic that -netlist names, or the netlist extracted from the cell's layout against it
proc ::soloseed::cell_netlist {name netlist joined} {
    switch -- $netlist {
        spice { set subckt [read_subckt [kit_get spice] $name] }
        cdl { set subckt [read_cdl_subckt [kit_get cdl] $name] }
        default {
            if {![file readable $netlist]} {
                fail "define_cell $name: -netlist is spice, cdl or a readable SPICE file, not '$netlist'"
            }
            set subckt [read_subckt $netlist $name]
        }
    }
    foreach net $joined {
        if {$net ni [dict get $subckt ports]} {
            fail "define_cell $name: -joined names $net, which is no port of the cell"
        }
    }
    if {$extraction::source eq "extracted"} {
        set subckt [extracted_netlist $name $subckt $joined]
    }
    return $subckt
}

# the corner rail wired to each pg_pin, by default the rail of its own voltage_name
proc ::soloseed::cell_rail_map {name pg_pins given} {
    if {[llength $given] % 2} {
        fail "define_cell $name: -rail_map takes pairs of pg_pin and rail"
    }
    set map {}
    dict for {pin facts} $pg_pins {
        dict set map $pin [dict get $facts voltage_name]
    }
    foreach {pin rail} $given {
        if {![dict exists $pg_pins $pin]} {
            fail "define_cell $name: -rail_map names $pin, which is no pg_pin of the cell"
        }
        dict set map $pin $rail
    }
    return $map
}

proc ::soloseed::cell_level_shifter {name pg_pins pins given} {
    if {$given eq ""} {
        return {}
    }
    foreach key {type data input_voltage_range output_voltage_range source} {
        if {![dict exists $given $key]} {
            fail "define_cell $name: -level_shifter needs $key"
        }
    }
    if {[dict get $given type] ni {LH HL HL_LH}} {
        fail "define_cell $name: level_shifter type is LH, HL or HL_LH"
    }
    set data [dict get $given data]
    if {![dict exists $pins $data] || [dict get $pins $data direction] ne "input"} {
        fail "define_cell $name: level_shifter data pin $data is no input"
    }
    foreach key {input_voltage_range output_voltage_range} {
        set range [dict get $given $key]
        if {[llength $range] != 2 || ![is_number [lindex $range 0]] || ![is_number [lindex $range 1]]
                || [lindex $range 0] <= 0 || [lindex $range 0] >= [lindex $range 1]} {
            fail "define_cell $name: $key is a rising pair of positive volts, not '$range'"
        }
    }
    set main [expr {[dict exists $given main_rail] ? [dict get $given main_rail] : "VPWR"}]
    if {![dict exists $pg_pins $main] || [dict get $pg_pins $main type] ne "primary_power"} {
        fail "define_cell $name: main rail $main is no primary_power pg_pin"
    }
    if {[string trim [dict get $given source]] eq ""} {
        fail "define_cell $name: level_shifter source is empty"
    }
    dict set given main_rail $main
    return $given
}

# a level-sensitive latch, enabled while its enable pin is high
proc ::soloseed::cell_latch {name pins functions given} {
    if {$given eq ""} {
        return {}
    }
    foreach key {state state_n data_in enable} {
        if {![dict exists $given $key] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $given $key]]} {
            fail "define_cell $name: -latch needs $key, a name"
        }
    }
    foreach key {data_in enable} {
        set pin [dict get $given $key]
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
            fail "define_cell $name: latch $key $pin is no input"
        }
    }
    if {[dict get $given data_in] eq [dict get $given enable]} {
        fail "define_cell $name: the latch's data_in and enable are one pin"
    }
    if {[dict exists $given storage] && ([llength [dict get $given storage]] != 2
            || [lsearch -not -regexp [dict get $given storage] {^[A-Za-z_0-9#.]+$}] >= 0)} {
        fail "define_cell $name: latch storage is the pair of internal nodes that hold the state and its complement"
    }
    foreach key {state state_n} {
        if {[dict exists $pins [dict get $given $key]]} {
            fail "define_cell $name: latch $key [dict get $given $key] is the name of a pin"
        }
    }
    return $given
}

proc ::soloseed::cell_get {cell args} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "unknown cell $cell"
    }
    dict get $cells $cell {*}$args
}

# the defined level shifters of the given types, in the order of their definitions
proc ::soloseed::level_shifter_cells {types} {
    variable cell_order
    foreach type $types {
        if {$type ni {LH HL HL_LH}} {
            fail "level_shifter_cells: type is LH, HL or HL_LH, not '$type'"
        }
    }
    set found {}
    foreach cell $cell_order {
        set shifter [cell_get $cell level_shifter]
        if {$shifter ne "" && [dict get $shifter type] in $types} {
            lappend found $cell
        }
    }
    return $found
}

proc ::soloseed::define_arc {cell args} {
    variable cells
    set options [parse_options define_arc {-from {} -to {} -sense {} -type combinational -when {} -grid {}
        -index_1 {} -index_2 {}} $args {-from -to}]
    set pins [cell_get $cell pins]
    set from [dict get $options -from]
    set to [dict get $options -to]
    set type [dict get $options -type]
    if {![dict exists $pins $from] || [dict get $pins $from direction] ne "input"} {
        fail "define_arc $cell: -from $from is no input of the cell"
    }
    if {$type in {setup_falling hold_falling min_pulse_width}} {
        return [define_constraint $cell $options]
    }
    if {$type ni {combinational rising_edge}} {
        fail "define_arc $cell: -type is combinational, rising_edge, setup_falling, hold_falling or min_pulse_width, not '$type'"
    }
    if {![dict exists $pins $to] || [dict get $pins $to direction] ne "output"} {
        fail "define_arc $cell: -to $to is no output of the cell"
    }
    if {([dict get $options -index_1] eq "") != ([dict get $options -index_2] eq "")} {
        fail "define_arc $cell: -index_1 and -index_2 are given together or not at all"
    }
    set sense [dict get $options -sense]
    set senses [expr {$type eq "rising_edge" ? {non_unate} : {positive_unate negative_unate}}]
    if {$sense ni $senses} {
        fail "define_arc $cell: -sense of a $type arc is [join $senses { or }], not '$sense'"
    }
    if {$type eq "rising_edge"} {
        set latch [cell_get $cell latch]
        if {$latch eq "" || [dict get $latch enable] ne $from} {
            fail "define_arc $cell: a rising_edge arc starts at the enable of the cell's latch"
        }
    }
    set when [arc_when $cell $from $type [dict get $options -when]]
    lassign [arc_grid $cell $from $to $type $options {cell_rise cell_fall rise_transition fall_transition}] grid_cell index_1 index_2
    if {[llength $index_1] < 2 || [llength $index_2] < 2} {
        fail "define_arc $cell: no grid of two or more values in each axis for $from to $to (kit cell '$grid_cell')"
    }

    set arc [dict create from $from to $to sense $sense type $type when $when grid_cell $grid_cell \
        index_1 $index_1 index_2 $index_2]
    dict with cells $cell {
        lappend arcs $arc
    }
    return "$from-$to"
}

# every other input is held, so the deck never leaves one floating; the deck of a clock edge drives the latch's data
proc ::soloseed::arc_when {cell from type when} {
    set pins [cell_get $cell pins]
    foreach {pin state} $when {
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input" || $pin eq $from} {
            fail "define_arc $cell: -when names $pin, which is no other input"
        }
        if {$state ni {0 1}} {
            fail "define_arc $cell: -when gives $pin the state '$state'"
        }
    }
    set driven [list $from]
    if {$type eq "rising_edge"} {
        lappend driven [dict get [cell_get $cell latch] data_in]
    }
    dict for {pin facts} $pins {
        if {[dict get $facts direction] eq "input" && $pin ni $driven && ![dict exists $when $pin]} {
            fail "define_arc $cell: -when does not hold input $pin"
        }
    }
    return $when
}

# the index values of the kit's tables of this arc, or the ones given
proc ::soloseed::arc_grid {cell from to type options tables} {
    set grid_cell [dict get $options -grid]
    if {$grid_cell eq ""} {
        set grid_cell [cell_get $cell kit_cell]
    }
    set index_1 [dict get $options -index_1]
    set index_2 [dict get $options -index_2]
    if {$index_1 ne ""} {
        set grid_cell {}
        foreach index [list $index_1 $index_2] {
            foreach value $index {
                if {![is_number $value] || $value <= 0} {
                    fail "define_arc $cell: index value '$value' is not a positive number"
                }
            }
        }
        set index_1 [lsort -real -unique $index_1]
        set index_2 [lsort -real -unique $index_2]
    }
    set grids [expr {$grid_cell eq "" ? {} : [kit_grids $grid_cell]}]
    foreach grid $grids {
        if {[dict get $grid pin] ne $to || [dict get $grid related_pin] ne $from
                || [dict get $grid timing_type] ne $type || [dict get $grid table] ni $tables} {
            continue
        }
        set index_1 [lsort -real -unique [concat $index_1 [dict get $grid index_1]]]
        set index_2 [lsort -real -unique [concat $index_2 [dict get $grid index_2]]]
    }
    list $grid_cell $index_1 $index_2
}

# setup and hold of -to against -from, or the pulse width of -from; their grids are not refined
proc ::soloseed::define_constraint {cell options} {
    variable cells
    set from [dict get $options -from]
    set to [dict get $options -to]
    set type [dict get $options -type]
    set latch [cell_get $cell latch]
    if {$latch eq "" || [dict get $latch enable] ne $from} {
        fail "define_arc $cell: a $type constraint is related to the enable of the cell's latch"
    }
    set constrained [expr {$type eq "min_pulse_width" ? $from : [dict get $latch data_in]}]
    if {$to ne $constrained} {
        fail "define_arc $cell: a $type constraint is on $constrained, not on $to"
    }
    if {[dict get $options -sense] ne "" || [dict get $options -when] ne ""} {
        fail "define_arc $cell: a $type constraint takes no -sense and no -when"
    }
    lassign [arc_grid $cell $from $to $type $options {rise_constraint fall_constraint}] grid_cell index_1 index_2
    set columns [expr {$type eq "min_pulse_width" ? 0 : 2}]
    if {[llength $index_1] < 2 || ($columns && [llength $index_2] < 2) || (!$columns && [llength $index_2])} {
        fail "define_arc $cell: no constraint grid for $type of $to against $from (kit cell '$grid_cell')"
    }
    set constraint [dict create from $from to $to type $type grid_cell $grid_cell index_1 $index_1 index_2 $index_2]
    dict with cells $cell {
        lappend constraints $constraint
    }
    return "$type-$to"
}
