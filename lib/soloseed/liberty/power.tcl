namespace eval ::soloseed::writer {}

# power values keep six significant digits whatever their size
proc ::soloseed::writer::power_number {value} {
    format %.6g $value
}

proc ::soloseed::writer::power_row {values} {
    join [lmap value $values {power_number $value}] ", "
}

# the kit's template where its index has the table's size, otherwise one named by the size
proc ::soloseed::writer::power_template {rows columns} {
    dict for {name sizes} [::soloseed::header_get power_templates] {
        set fits [expr {[dict exists $sizes index_1] && [dict get $sizes index_1] == $rows}]
        if {$columns == 0} {
            set fits [expr {$fits && ![dict exists $sizes index_2]}]
        } else {
            set fits [expr {$fits && [dict exists $sizes index_2] && [dict get $sizes index_2] == $columns}]
        }
        if {$fits} {
            return $name
        }
    }
    expr {$columns == 0 ? "power_1_$rows" : "power_1_${rows}_$columns"}
}

proc ::soloseed::writer::power_table {indent figure index_1 index_2 values} {
    table_text $indent $figure [power_template [llength $index_1] [llength $index_2]] $index_1 $index_2 $values power_row
}

# a when over the held pins of an arc
proc ::soloseed::writer::arc_when {arc} {
    join [lmap {pin value} [dict get $arc when] {expr {$value ? $pin : "!$pin"}}] &
}

# a when line, none for the one state of a cell without inputs or for an input that is the cell's only one
proc ::soloseed::writer::when_line {indent when} {
    expr {$when eq "" ? {} : [list "${indent}when : \"$when\";"]}
}

# the mean over the states of the power summed over the pins, and one group per state and power pin
proc ::soloseed::writer::leakage_groups {result} {
    set states [expr {[dict exists $result leakage] ? [dict get $result leakage] : {}}]
    if {[llength $states] == 0} {
        return {}
    }
    set total 0.0
    set groups {}
    foreach state $states {
        dict for {pin value} [dict get $state values] {
            set total [expr {$total + $value}]
            lappend groups "        leakage_power () \{" {*}[when_line "            " [dict get $state when]] \
                "            related_pg_pin : \"$pin\";" "            value : [power_number $value];" "        \}"
        }
    }
    concat [list "        cell_leakage_power : [power_number [expr {$total / [llength $states]}]];"] $groups
}

# one group per arc ending at the pin and per power pin, its tables by the output's own edge
proc ::soloseed::writer::output_power_groups {cell result pin} {
    set lines {}
    foreach arc [::soloseed::cell_get $cell arcs] arc_result [dict get $result arcs] {
        if {[dict get $arc to] ne $pin || ![dict exists $arc_result power]} {
            continue
        }
        set power [dict get $arc_result power]
        set when [arc_when $arc]
        dict for {rail tables} [dict get $power tables] {
            lappend lines "            internal_power () \{" "                related_pin : \"[dict get $arc from]\";" \
                "                related_pg_pin : \"$rail\";"
            if {$when ne ""} {
                lappend lines "                when : \"$when\";"
            }
            foreach figure {rise_power fall_power} {
                lappend lines [power_table "                " $figure [dict get $power index_1] [dict get $power index_2] \
                    [dict get $tables $figure]]
            }
            lappend lines "            \}"
        }
    }
    return $lines
}

# the energy of an input whose edges leave the outputs still, one group per state and power pin
proc ::soloseed::writer::input_power_groups {result pin} {
    set lines {}
    foreach group [input_power $result] {
        if {[dict get $group pin] ne $pin} {
            continue
        }
        dict for {rail tables} [dict get $group tables] {
            lappend lines "            internal_power () \{" "                related_pg_pin : \"$rail\";" \
                {*}[when_line "                " [dict get $group when]]
            foreach figure {rise_power fall_power} {
                lappend lines [power_table "                " $figure [dict get $group index_1] {} [dict get $tables $figure]]
            }
            lappend lines "            \}"
        }
    }
    return $lines
}

# the templates of the written power tables, the kit's where they fit
proc ::soloseed::writer::power_templates {corner cells} {
    set sizes {}
    foreach cell $cells {
        set result [::soloseed::result_get $corner $cell]
        foreach arc_result [dict get $result arcs] {
            if {[dict exists $arc_result power]} {
                set power [dict get $arc_result power]
                dict set sizes [list [llength [dict get $power index_1]] [llength [dict get $power index_2]]] 1
            }
        }
        foreach group [input_power $result] {
            dict set sizes [list [llength [dict get $group index_1]] 0] 1
        }
    }
    templates [lsort [dict keys $sizes]] power_lut_template power_template {input_transition_time total_output_net_capacitance}
}

proc ::soloseed::writer::input_power {result} {
    expr {[dict exists $result input_power] ? [dict get $result input_power] : {}}
}
