namespace eval ::soloseed::writer {
    variable copied_attributes {
        input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise nom_process
    }
    variable unit_attributes {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
}

proc ::soloseed::writer::number {value} {
    format %.7f $value
}

proc ::soloseed::writer::row {values} {
    join [lmap value $values {number $value}] ", "
}

# index values keep every digit they were simulated at
proc ::soloseed::writer::index_row {values} {
    join [lmap value $values {format %.9g $value}] ", "
}

proc ::soloseed::writer::template_name {rows columns} {
    return "del_1_${rows}_$columns"
}

# constraint templates: over the related pin's slew, and by the constrained pin's when there are columns
proc ::soloseed::writer::constraint_template {rows columns} {
    if {$columns == 0} {
        return "constraint_$rows"
    }
    return "vio_${rows}_$columns"
}

# a table group on its template, one row of values for a single index; format names the proc that writes a row
proc ::soloseed::writer::table_text {indent figure template index_1 index_2 values {format row}} {
    set lines [list "$indent$figure (\"$template\") \{"]
    lappend lines "$indent    index_1 (\"[index_row $index_1]\");"
    if {$index_2 eq ""} {
        lappend lines "$indent    values (\"[$format $values]\");"
    } else {
        lappend lines "$indent    index_2 (\"[index_row $index_2]\");"
        set rows [lmap values_row $values {string cat "\"" [$format $values_row] "\""}]
        lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    }
    lappend lines "$indent\}"
    join $lines \n
}

proc ::soloseed::writer::constraint_table {indent figure constraint} {
    set index_1 [dict get $constraint index_1]
    set index_2 [dict get $constraint index_2]
    table_text $indent $figure [constraint_template [llength $index_1] [llength $index_2]] $index_1 $index_2 \
        [dict get $constraint tables $figure]
}

# the timing groups of the constraints on one pin
proc ::soloseed::writer::constraint_groups {cell result pin} {
    set lines {}
    set found [expr {[dict exists $result constraints] ? [dict get $result constraints] : {}}]
    foreach constraint [::soloseed::cell_get $cell constraints] tables $found {
        if {[dict get $constraint to] ne $pin} {
            continue
        }
        lappend lines "            timing () \{" "                related_pin : \"[dict get $constraint from]\";" \
            "                timing_type : [dict get $constraint type];"
        foreach figure {rise_constraint fall_constraint} {
            if {[dict exists $tables tables $figure]} {
                lappend lines [constraint_table "                " $figure $tables]
            }
        }
        lappend lines "            \}"
    }
    return $lines
}

proc ::soloseed::writer::table {indent figure arc_result} {
    set index_1 [dict get $arc_result index_1]
    set index_2 [dict get $arc_result index_2]
    table_text $indent $figure [template_name [llength $index_1] [llength $index_2]] $index_1 $index_2 \
        [dict get $arc_result tables $figure]
}

# a level shifter's output is also down without its input rail
proc ::soloseed::writer::power_down {cell pin} {
    set pins [::soloseed::cell_get $cell pins]
    set power [dict get $pins $pin power]
    set ground [dict get $pins $pin ground]
    set shifter [::soloseed::cell_get $cell level_shifter]
    if {$shifter eq ""} {
        return "(!$power+$ground)"
    }
    set input_rail [dict get $pins [dict get $shifter data] power]
    return "(!$input_rail+!$power+$ground)"
}

proc ::soloseed::writer::range {values} {
    join [lmap value $values {number $value}] ", "
}

proc ::soloseed::writer::cell_text {corner cell} {
    set result [::soloseed::result_get $corner $cell]
    set pins [::soloseed::cell_get $cell pins]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines {*}[cell_attributes $cell]
    lappend lines {*}[leakage_groups $result]
    lappend lines {*}[pg_pin_groups $cell]

    # inputs first, then outputs
    dict for {pin facts} $pins {
        if {[dict get $facts direction] eq "input"} {
            lappend lines {*}[input_pin_group $cell $result $pin $facts]
        }
    }
    dict for {pin facts} $pins {
        if {[dict get $facts direction] eq "output"} {
            lappend lines {*}[output_pin_group $cell $result $pin $facts]
        }
    }
    lappend lines "    \}"
    join $lines \n
}

# area, footprint, power intent and the latch group
proc ::soloseed::writer::cell_attributes {cell} {
    set lines [list "        area : [number [::soloseed::cell_get $cell area]];" \
        "        cell_footprint : \"[footprint $cell]\";"]
    if {[::soloseed::cell_get $cell always_on]} {
        lappend lines "        always_on : true;"
    }
    if {[::soloseed::cell_get $cell isolation] ne ""} {
        lappend lines "        is_isolation_cell : true;"
    }
    set shifter [::soloseed::cell_get $cell level_shifter]
    if {$shifter ne ""} {
        lappend lines "        is_level_shifter : true;" "        level_shifter_type : [dict get $shifter type];" \
            "        input_voltage_range ([range [dict get $shifter input_voltage_range]]);" \
            "        output_voltage_range ([range [dict get $shifter output_voltage_range]]);"
    }
    set latch [::soloseed::cell_get $cell latch]
    if {$latch ne ""} {
        lappend lines "        latch (\"[dict get $latch state]\",\"[dict get $latch state_n]\") \{" \
            "            data_in : \"[dict get $latch data_in]\";" "            enable : \"[dict get $latch enable]\";" "        \}"
    }
    return $lines
}

# the footprint given to define_cell, else the kit cell's. A cell with neither fails, because a made-up
# footprint would let a placer swap it for an unrelated cell.
proc ::soloseed::writer::footprint {cell} {
    set footprint [::soloseed::cell_get $cell footprint]
    if {$footprint ne ""} {
        return $footprint
    }
    set kit_cell [::soloseed::cell_get $cell kit_cell]
    try {
        set footprint [::soloseed::kit_footprint $kit_cell]
    } trap SOLOSEED message {
        ::soloseed::fail "write_liberty: cell $cell has no -footprint, and its kit cell $kit_cell cannot be read ($message)"
    }
    if {$footprint eq ""} {
        ::soloseed::fail "write_liberty: cell $cell has no -footprint, and its kit cell $kit_cell has no cell_footprint"
    }
    return $footprint
}

proc ::soloseed::writer::pg_pin_groups {cell} {
    set shifter [::soloseed::cell_get $cell level_shifter]
    set lines {}
    dict for {pin facts} [::soloseed::cell_get $cell pg_pins] {
        set type [dict get $facts type]
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : $type;" \
            "            voltage_name : \"[dict get $facts voltage_name]\";"
        if {$shifter ne "" && [dict get $shifter main_rail] eq $pin} {
            lappend lines "            std_cell_main_rail : true;"
        }
        if {[dict get $facts bias] ne ""} {
            lappend lines "            related_bias_pin : \"[dict get $facts bias]\";"
        }
        if {$type in {nwell pwell deepnwell deeppwell}} {
            lappend lines "            physical_connection : device_layer;"
        }
        lappend lines "        \}"
    }
    return $lines
}

proc ::soloseed::writer::input_pin_group {cell result pin facts} {
    set isolation [::soloseed::cell_get $cell isolation]
    set shifter [::soloseed::cell_get $cell level_shifter]
    set latch [::soloseed::cell_get $cell latch]
    set lines [list "        pin (\"$pin\") \{" "            direction : input;"]
    if {$latch ne "" && [dict get $latch enable] eq $pin} {
        lappend lines "            clock : true;"
    }
    lappend lines {*}[related_pg_pins $cell $pin $facts]
    lappend lines {*}[pin_capacitance $result $pin]
    set slew [index_limit $cell $result from $pin index_1]
    if {$slew ne ""} {
        lappend lines "            max_transition : $slew;"
    }
    if {$isolation ne "" && [dict get $isolation enable] eq $pin} {
        lappend lines "            isolation_cell_enable_pin : true;"
    }
    if {$isolation ne "" && [dict get $isolation data] eq $pin} {
        lappend lines "            isolation_cell_data_pin : true;"
    }
    if {$shifter ne "" && [dict get $shifter data] eq $pin} {
        set pg_pins [::soloseed::cell_get $cell pg_pins]
        lappend lines "            level_shifter_data_pin : true;" \
            "            input_signal_level : \"[dict get $pg_pins [dict get $facts power] voltage_name]\";"
    }
    lappend lines {*}[input_power_groups $result $pin]
    lappend lines {*}[constraint_groups $cell $result $pin]
    lappend lines "        \}"
    return $lines
}

proc ::soloseed::writer::output_pin_group {cell result pin facts} {
    set isolation [::soloseed::cell_get $cell isolation]
    set lines [list "        pin (\"$pin\") \{" "            direction : output;"]
    lappend lines "            function : \"[dict get [::soloseed::cell_get $cell functions] $pin]\";"
    lappend lines {*}[related_pg_pins $cell $pin $facts]
    lappend lines "            power_down_function : \"[power_down $cell $pin]\";"
    if {$isolation ne "" && [dict get $isolation output] eq $pin} {
        lappend lines "            isolation_enable_condition : \"[dict get $isolation condition]\";"
        lappend lines "            clamp_[dict get $isolation clamp]_function : \"[dict get $isolation condition]\";"
    }
    set load [index_limit $cell $result to $pin index_2]
    if {$load ne ""} {
        lappend lines "            max_capacitance : $load;"
    }
    lappend lines {*}[delay_groups $cell $result $pin]
    lappend lines {*}[output_power_groups $cell $result $pin]
    lappend lines "        \}"
    return $lines
}

# a pin that stays on while the cell's primary power is off says so
proc ::soloseed::writer::related_pg_pins {cell pin facts} {
    set lines [list "            related_power_pin : \"[dict get $facts power]\";" \
        "            related_ground_pin : \"[dict get $facts ground]\";"]
    if {$pin in [::soloseed::cell_get $cell always_on_pins]} {
        lappend lines "            always_on : true;"
    }
    return $lines
}

# the pin's capacitance is the mean of its rise and fall capacitances
proc ::soloseed::writer::pin_capacitance {result pin} {
    if {![dict exists $result capacitance $pin]} {
        return {}
    }
    lassign [dict get $result capacitance $pin] rise fall
    list "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
        "            rise_capacitance : [number $rise];" "            fall_capacitance : [number $fall];"
}

# the smallest last index value over the arcs with the pin at one end, none without such arcs
proc ::soloseed::writer::index_limit {cell result end pin index} {
    set limits {}
    foreach arc [::soloseed::cell_get $cell arcs] arc_result [dict get $result arcs] {
        if {[dict get $arc $end] eq $pin} {
            lappend limits [lindex [dict get $arc_result $index] end]
        }
    }
    if {[llength $limits] == 0} {
        return ""
    }
    number [tcl::mathfunc::min {*}$limits]
}

# the timing groups of the delay arcs that end at one pin
proc ::soloseed::writer::delay_groups {cell result pin} {
    set lines {}
    foreach arc [::soloseed::cell_get $cell arcs] arc_result [dict get $result arcs] {
        if {[dict get $arc to] ne $pin} {
            continue
        }
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"[dict get $arc from]\";"
        lappend lines "                timing_sense : [dict get $arc sense];"
        lappend lines "                timing_type : [dict get $arc type];"
        foreach figure $::soloseed::table_figures {
            lappend lines [table "                " $figure $arc_result]
        }
        lappend lines "            \}"
    }
    return $lines
}

# the comments above the library group and its first line; a corner past the models' range says so above
# the group and in its comment attribute
proc ::soloseed::writer::opening {name comment} {
    set lines {}
    if {$comment ne ""} {
        if {[string first */ $comment] >= 0} {
            ::soloseed::fail "write_liberty: the comment may not hold */"
        }
        lappend lines "/* $comment */"
    }
    set corner [::soloseed::corner_get name]
    set note [expr {[::soloseed::corner_get extrapolated] ? [::soloseed::temperature::note $corner [::soloseed::corner_get temp]] : ""}]
    if {$note ne ""} {
        lappend lines "/* $note */"
    }
    lappend lines "library (\"$name\") \{"
    if {$note ne ""} {
        lappend lines "    comment : \"$note\";"
    }
    return $lines
}

proc ::soloseed::write_liberty {path args} {
    set options [parse_options write_liberty {-cells {} -name {} -comment {}} $args]
    set corner [corner_get name]
    set written [writer::characterised_cells [dict get $options -cells] $corner]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [file rootname [file tail $path]]
    }

    set rails [corner_get rails]
    if {![dict exists $rails VPWR]} {
        fail "write_liberty: corner $corner has no VPWR rail for its operating voltage"
    }
    set lines [writer::opening $name [dict get $options -comment]]
    lappend lines {*}[writer::library_attributes]
    lappend lines {*}[writer::corner_conditions $corner $rails]
    lappend lines {*}[writer::constraint_templates [writer::table_sizes $corner $written constraints]]
    lappend lines {*}[writer::delay_templates [writer::table_sizes $corner $written arcs]]
    lappend lines {*}[writer::power_templates $corner $written]
    foreach cell $written {
        lappend lines [writer::cell_text $corner $cell]
    }
    lappend lines "\}"
    write_text $path "[join $lines \n]\n"
    puts "soloseed: wrote $path ([llength $written] cells)"
    return $written
}

# the cells asked for, all by default, less those with no results at the corner
proc ::soloseed::writer::characterised_cells {cells corner} {
    variable ::soloseed::cell_order
    variable ::soloseed::results
    if {$cells eq ""} {
        set cells $cell_order
    }
    set written {}
    foreach cell $cells {
        ::soloseed::cell_get $cell
        if {[dict exists $results $corner $cell]} {
            lappend written $cell
        } else {
            puts "soloseed: $cell has no characterisation at $corner and is not written"
        }
    }
    if {[llength $written] == 0} {
        ::soloseed::fail "write_liberty: no cell of [join $cells {, }] is characterised at $corner"
    }
    return $written
}

# units and thresholds as the kit header gives them
proc ::soloseed::writer::library_attributes {} {
    variable unit_attributes
    variable copied_attributes
    set lines [list "    technology (cmos);" "    delay_model : table_lookup;" "    in_place_swap_mode : match_footprint;"]
    foreach attribute $unit_attributes {
        lappend lines "    $attribute : \"[::soloseed::header_get attributes $attribute]\";"
    }
    lassign [::soloseed::header_get attributes capacitive_load_unit] value unit
    lappend lines "    capacitive_load_unit ([number $value], \"$unit\");"
    foreach attribute $copied_attributes {
        lappend lines "    $attribute : [number [::soloseed::header_get attributes $attribute]];"
    }
    return $lines
}

# conditions and voltage maps, all the corner's, because several corners read another corner's kit header
proc ::soloseed::writer::corner_conditions {corner rails} {
    set temperature [number [::soloseed::corner_get temp]]
    set voltage [number [dict get $rails VPWR]]
    set lines [list "    nom_temperature : $temperature;" "    nom_voltage : $voltage;"]
    lappend lines "    default_operating_conditions : \"$corner\";"
    lappend lines "    operating_conditions (\"$corner\") \{" \
        "        process : [number [::soloseed::header_get attributes nom_process]];" \
        "        temperature : $temperature;" "        voltage : $voltage;" "    \}"
    dict for {rail volts} $rails {
        lappend lines "    voltage_map (\"$rail\", [number $volts]);"
    }
    return $lines
}

# the sorted index_1 by index_2 sizes of the cells' tables of one kind, arcs or constraints
proc ::soloseed::writer::table_sizes {corner cells kind} {
    set sizes {}
    foreach cell $cells {
        foreach tables [dict get [::soloseed::result_get $corner $cell] $kind] {
            dict set sizes [list [llength [dict get $tables index_1]] [llength [dict get $tables index_2]]] 1
        }
    }
    lsort [dict keys $sizes]
}

# a template index counts its points from 1
proc ::soloseed::writer::template_index {count} {
    join [lmap i [::soloseed::lseq_count $count] {expr {$i + 1}}] {, }
}

# a template group: its variables, then an index for each variable that the size counts
proc ::soloseed::writer::template_group {kind name variables rows columns} {
    set lines [list "    $kind (\"$name\") \{" "        variable_1 : [lindex $variables 0];"]
    if {$columns} {
        lappend lines "        variable_2 : [lindex $variables 1];"
    }
    lappend lines "        index_1 (\"[template_index $rows]\");"
    if {$columns} {
        lappend lines "        index_2 (\"[template_index $columns]\");"
    }
    lappend lines "    \}"
}

proc ::soloseed::writer::constraint_templates {sizes} {
    templates $sizes lu_table_template constraint_template {related_pin_transition constrained_pin_transition}
}

proc ::soloseed::writer::delay_templates {sizes} {
    templates $sizes lu_table_template template_name {input_net_transition total_output_net_capacitance}
}

# one template group per size, named by the naming proc
proc ::soloseed::writer::templates {sizes kind naming variables} {
    set lines {}
    foreach size $sizes {
        lassign $size rows columns
        lappend lines {*}[template_group $kind [$naming $rows $columns] $variables $rows $columns]
    }
    return $lines
}

proc ::soloseed::lseq_count {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}
