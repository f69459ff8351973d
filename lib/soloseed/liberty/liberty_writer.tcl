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

proc ::soloseed::writer::constraint_table {indent figure constraint} {
    set index_1 [dict get $constraint index_1]
    set index_2 [dict get $constraint index_2]
    set values [dict get $constraint tables $figure]
    set lines [list "$indent$figure (\"[constraint_template [llength $index_1] [llength $index_2]]\") \{"]
    lappend lines "$indent    index_1 (\"[index_row $index_1]\");"
    if {$index_2 eq ""} {
        lappend lines "$indent    values (\"[row $values]\");"
    } else {
        lappend lines "$indent    index_2 (\"[index_row $index_2]\");"
        set rows [lmap values_row $values {string cat "\"" [row $values_row] "\""}]
        lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    }
    lappend lines "$indent\}"
    join $lines \n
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
    set values [dict get $arc_result tables $figure]
    set lines [list "$indent$figure (\"[template_name [llength $index_1] [llength $index_2]]\") \{"]
    lappend lines "$indent    index_1 (\"[index_row $index_1]\");"
    lappend lines "$indent    index_2 (\"[index_row $index_2]\");"
    set rows [lmap values_row $values {string cat "\"" [row $values_row] "\""}]
    lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    lappend lines "$indent\}"
    join $lines \n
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
    set isolation [::soloseed::cell_get $cell isolation]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines "        area : [number [::soloseed::cell_get $cell area]];"
    if {[::soloseed::cell_get $cell always_on]} {
        lappend lines "        always_on : true;"
    }
    if {$isolation ne ""} {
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
    set pg_pins [::soloseed::cell_get $cell pg_pins]
    dict for {pin facts} $pg_pins {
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

    dict for {pin facts} $pins {
        if {[dict get $facts direction] ne "input"} {
            continue
        }
        lappend lines "        pin (\"$pin\") \{" "            direction : input;"
        if {$latch ne "" && [dict get $latch enable] eq $pin} {
            lappend lines "            clock : true;"
        }
        lappend lines "            related_power_pin : \"[dict get $facts power]\";"
        lappend lines "            related_ground_pin : \"[dict get $facts ground]\";"
        if {[dict exists $result capacitance $pin]} {
            lassign [dict get $result capacitance $pin] rise fall
            lappend lines "            capacitance : [number [expr {($rise + $fall) / 2.0}]];"
            lappend lines "            rise_capacitance : [number $rise];"
            lappend lines "            fall_capacitance : [number $fall];"
        }
        set slews {}
        foreach arc [::soloseed::cell_get $cell arcs] arc_result [dict get $result arcs] {
            if {[dict get $arc from] eq $pin} {
                lappend slews [lindex [dict get $arc_result index_1] end]
            }
        }
        if {[llength $slews]} {
            lappend lines "            max_transition : [number [tcl::mathfunc::min {*}$slews]];"
        }
        if {$isolation ne "" && [dict get $isolation enable] eq $pin} {
            lappend lines "            isolation_cell_enable_pin : true;"
        }
        if {$isolation ne "" && [dict get $isolation data] eq $pin} {
            lappend lines "            isolation_cell_data_pin : true;"
        }
        if {$shifter ne "" && [dict get $shifter data] eq $pin} {
            lappend lines "            level_shifter_data_pin : true;" \
                "            input_signal_level : \"[dict get $pg_pins [dict get $facts power] voltage_name]\";"
        }
        lappend lines {*}[constraint_groups $cell $result $pin]
        lappend lines "        \}"
    }

    dict for {pin facts} $pins {
        if {[dict get $facts direction] ne "output"} {
            continue
        }
        lappend lines "        pin (\"$pin\") \{" "            direction : output;"
        lappend lines "            function : \"[dict get [::soloseed::cell_get $cell functions] $pin]\";"
        lappend lines "            related_power_pin : \"[dict get $facts power]\";"
        lappend lines "            related_ground_pin : \"[dict get $facts ground]\";"
        lappend lines "            power_down_function : \"[power_down $cell $pin]\";"
        if {$isolation ne "" && [dict get $isolation output] eq $pin} {
            lappend lines "            isolation_enable_condition : \"[dict get $isolation condition]\";"
            lappend lines "            clamp_[dict get $isolation clamp]_function : \"[dict get $isolation condition]\";"
        }
        set loads {}
        foreach arc [::soloseed::cell_get $cell arcs] arc_result [dict get $result arcs] {
            if {[dict get $arc to] eq $pin} {
                lappend loads [lindex [dict get $arc_result index_2] end]
            }
        }
        if {[llength $loads]} {
            lappend lines "            max_capacitance : [number [tcl::mathfunc::min {*}$loads]];"
        }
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
        lappend lines "        \}"
    }
    lappend lines "    \}"
    join $lines \n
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
    variable cell_order
    variable results
    set options [parse_options write_liberty {-cells {} -name {} -comment {}} $args]
    set corner [corner_get name]
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells $cell_order
    }
    set written {}
    foreach cell $cells {
        cell_get $cell
        if {[dict exists $results $corner $cell]} {
            lappend written $cell
        } else {
            puts "soloseed: $cell has no characterisation at $corner and is not written"
        }
    }
    if {[llength $written] == 0} {
        fail "write_liberty: no cell of [join $cells {, }] is characterised at $corner"
    }
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [file rootname [file tail $path]]
    }

    set rails [corner_get rails]
    if {![dict exists $rails VPWR]} {
        fail "write_liberty: corner $corner has no VPWR rail for its operating voltage"
    }
    set lines [writer::opening $name [dict get $options -comment]]
    lappend lines "    technology (cmos);" "    delay_model : table_lookup;"
    foreach attribute $writer::unit_attributes {
        lappend lines "    $attribute : \"[header_get attributes $attribute]\";"
    }
    lassign [header_get attributes capacitive_load_unit] value unit
    lappend lines "    capacitive_load_unit ([writer::number $value], \"$unit\");"
    foreach attribute $writer::copied_attributes {
        lappend lines "    $attribute : [writer::number [header_get attributes $attribute]];"
    }

    # nominal conditions are the corner's, because several corners read another corner's kit header
    lappend lines "    nom_temperature : [writer::number [corner_get temp]];" \
        "    nom_voltage : [writer::number [dict get $rails VPWR]];"
    lappend lines "    default_operating_conditions : \"$corner\";"
    lappend lines "    operating_conditions (\"$corner\") \{" \
        "        process : [writer::number [header_get attributes nom_process]];" \
        "        temperature : [writer::number [corner_get temp]];" \
        "        voltage : [writer::number [dict get $rails VPWR]];" "    \}"
    dict for {rail volts} $rails {
        lappend lines "    voltage_map (\"$rail\", [writer::number $volts]);"
    }

    set sizes {}
    foreach cell $written {
        foreach arc_result [dict get [result_get $corner $cell] arcs] {
            dict set sizes [list [llength [dict get $arc_result index_1]] [llength [dict get $arc_result index_2]]] 1
        }
    }
    set constraint_sizes {}
    foreach cell $written {
        foreach tables [dict get [result_get $corner $cell] constraints] {
            dict set constraint_sizes [list [llength [dict get $tables index_1]] [llength [dict get $tables index_2]]] 1
        }
    }
    foreach size [lsort [dict keys $constraint_sizes]] {
        lassign $size rows columns
        lappend lines "    lu_table_template (\"[writer::constraint_template $rows $columns]\") \{" \
            "        variable_1 : related_pin_transition;"
        if {$columns} {
            lappend lines "        variable_2 : constrained_pin_transition;"
        }
        lappend lines "        index_1 (\"[join [lmap i [lseq_count $rows] {expr {$i + 1}}] {, }]\");"
        if {$columns} {
            lappend lines "        index_2 (\"[join [lmap i [lseq_count $columns] {expr {$i + 1}}] {, }]\");"
        }
        lappend lines "    \}"
    }
    foreach size [lsort [dict keys $sizes]] {
        lassign $size rows columns
        lappend lines "    lu_table_template (\"[writer::template_name $rows $columns]\") \{" \
            "        variable_1 : input_net_transition;" "        variable_2 : total_output_net_capacitance;" \
            "        index_1 (\"[join [lmap i [lseq_count $rows] {expr {$i + 1}}] {, }]\");" \
            "        index_2 (\"[join [lmap i [lseq_count $columns] {expr {$i + 1}}] {, }]\");" "    \}"
    }
    foreach cell $written {
        lappend lines [writer::cell_text $corner $cell]
    }
    lappend lines "\}"
    write_text $path "[join $lines \n]\n"
    puts "soloseed: wrote $path ([llength $written] cells)"
    return $written
}

proc ::soloseed::lseq_count {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}
