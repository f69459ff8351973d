namespace eval ::soloseed::power_medians {
    variable tolerance 1e-5
}

# a when as the set of its terms, so that A&!B and !B&A name one state
proc ::soloseed::power_medians::terms {when} {
    lsort -unique [split [regsub -all {\s} $when {}] &]
}

# leakage in leakage_power_unit and energy in capacitive_load_unit times voltage_unit squared, in SI
proc ::soloseed::power_medians::units {attributes load_unit path} {
    set units {}
    foreach name {leakage_power_unit voltage_unit} {
        if {![dict exists $attributes $name]} {
            ::soloseed::fail "$path: the library has no $name"
        }
        dict set units $name [::soloseed::liberty::unit_scale $name [dict get $attributes $name] $path]
    }
    if {$load_unit eq ""} {
        ::soloseed::fail "$path: the library has no capacitive_load_unit"
    }
    dict set units capacitive_load_unit [::soloseed::liberty::capacitance_scale $load_unit $path]
    return $units
}

proc ::soloseed::power_medians::same_units {library kit_library} {
    dict for {name scale} [dict get $library units] {
        set other [dict get $kit_library units $name]
        if {abs($scale - $other) > 1e-9 * max(abs($scale), abs($other))} {
            ::soloseed::fail "$name differs: [format %g $scale] in [dict get $library path],\
                [format %g $other] in [dict get $kit_library path]"
        }
    }
}

proc ::soloseed::power_medians::read_written {path} {
    set library [::soloseed::liberty::read_library $path]
    dict create path $path cells [dict get $library cells] \
        units [units [dict get $library attributes] [dict get $library capacitive_load_unit] $path]
}

# the header and the cells asked for, so the kit's whole library is never parsed
proc ::soloseed::power_medians::read_kit {path cells} {
    set text [::soloseed::read_text $path]
    if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
        ::soloseed::fail "$path: no cell group"
    }
    set header [::soloseed::liberty::parse_library_header [string range $text 0 [lindex $first 0]] $path]
    set body [dict get $header body]
    set load_unit [lindex [::soloseed::liberty::find $body complex capacitive_load_unit] 0]
    set units [units [::soloseed::liberty::simple_attributes $body] \
        [expr {$load_unit eq "" ? {} : [dict get $load_unit args]}] $path]
    set facts {}
    foreach cell $cells {
        lassign [::soloseed::liberty::cell_text $text $cell $path] group line
        set statements [::soloseed::liberty::parse_text $group $path $line]
        dict set facts $cell [::soloseed::liberty::cell_facts_written [lindex $statements 0] $path]
    }
    dict create path $path cells $facts units $units
}

# the kit's value may be negative, so the error is taken of its size
proc ::soloseed::power_medians::error_pct {written kit where} {
    if {$kit == 0} {
        ::soloseed::fail "$where: the kit's value is 0, so no error can be taken"
    }
    expr {100.0 * abs($written - $kit) / abs($kit)}
}

# errors of the written sum over the power pins for every leakage state of the kit
proc ::soloseed::power_medians::leakage_errors {cell written kit path kit_path} {
    set errors {}
    foreach state [dict get $kit leakage] {
        set when [dict get $state when]
        set total 0.0
        set found 0
        foreach group [dict get $written leakage] {
            if {[terms [dict get $group when]] eq [terms $when]} {
                set total [expr {$total + [dict get $group value]}]
                incr found
            }
        }
        if {!$found} {
            ::soloseed::fail "$path: $cell has no leakage_power for the kit's state '$when'"
        }
        lappend errors [error_pct $total [dict get $state value] "$kit_path:[dict get $state line]: $cell leakage '$when'"]
    }
    return $errors
}

proc ::soloseed::power_medians::position {values target} {
    variable tolerance
    set at 0
    foreach value $values {
        if {abs($value - $target) <= $tolerance * max(abs($value), abs($target))} {
            return $at
        }
        incr at
    }
    return -1
}

# the value at a point of a table over slew and load, or nothing where either index lacks it
proc ::soloseed::power_medians::value_at {table slew load} {
    set row [position [dict get $table index_1] $slew]
    set column [position [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        return {}
    }
    list [lindex [dict get $table values] $row $column]
}

proc ::soloseed::power_medians::arc_tables {group where} {
    set tables [dict get $group tables]
    foreach figure {rise_power fall_power} {
        if {![dict exists $tables $figure]} {
            ::soloseed::fail "$where has no $figure"
        }
        if {[llength [dict get $tables $figure index_2]] == 0} {
            ::soloseed::fail "$where: $figure is not a table over slew and load"
        }
    }
    return $tables
}

# the written groups of one arc, one a power pin; a second group on a pin would count the arc twice
proc ::soloseed::power_medians::written_arc {cell written pin related path} {
    if {![dict exists $written pins $pin]} {
        ::soloseed::fail "$path: $cell has no pin $pin"
    }
    set groups {}
    set rails {}
    foreach group [dict get $written pins $pin internal_power] {
        if {[dict get $group related_pin] ne $related} {
            continue
        }
        set where "$path:[dict get $group line]: $cell $pin internal_power of $related"
        set rail [dict get $group related_pg_pin]
        if {$rail in $rails} {
            ::soloseed::fail "$where: a second group on '$rail'"
        }
        lappend rails $rail
        lappend groups [list $where [arc_tables $group $where]]
    }
    if {[llength $groups] == 0} {
        ::soloseed::fail "$path: $cell $pin has no internal_power of related pin $related"
    }
    return $groups
}

# errors of the written rise plus fall energy, summed over the power pins, at every point of the kit's output arcs
proc ::soloseed::power_medians::energy_errors {cell written kit path kit_path} {
    set errors {}
    dict for {pin facts} [dict get $kit pins] {
        if {[dict get $facts direction] ne "output"} {
            continue
        }
        foreach arc [dict get $facts internal_power] {
            set related [dict get $arc related_pin]
            if {$related eq ""} {
                continue
            }
            set kit_where "$kit_path:[dict get $arc line]: $cell $pin internal_power of $related"
            set kit_tables [arc_tables $arc $kit_where]
            set groups [written_arc $cell $written $pin $related $path]
            set rise [dict get $kit_tables rise_power]
            foreach slew [dict get $rise index_1] row [dict get $rise values] {
                foreach load [dict get $rise index_2] kit_rise $row {
                    set kit_fall [value_at [dict get $kit_tables fall_power] $slew $load]
                    if {$kit_fall eq ""} {
                        ::soloseed::fail "$kit_where: fall_power has no point at slew $slew, load $load"
                    }
                    set total 0.0
                    foreach group $groups {
                        lassign $group where tables
                        foreach figure {rise_power fall_power} {
                            set value [value_at [dict get $tables $figure] $slew $load]
                            if {$value eq ""} {
                                ::soloseed::fail "$where: $figure has no point at the kit's slew $slew, load $load"
                            }
                            set total [expr {$total + $value}]
                        }
                    }
                    lappend errors [error_pct $total [expr {$kit_rise + $kit_fall}] "$kit_where at slew $slew, load $load"]
                }
            }
        }
    }
    return $errors
}

proc ::soloseed::power_medians::summary {values} {
    set median -
    if {[llength $values]} {
        set median [format %.2f [::soloseed::medians::median $values]]
    }
    list [llength $values] $median
}

# per written cell and over all cells: leakage states and their median error, energy points and theirs
proc ::soloseed::kit_power_medians {library kit_library} {
    set written [power_medians::read_written $library]
    set cells [lsort [dict keys [dict get $written cells]]]
    set kit [power_medians::read_kit $kit_library $cells]
    power_medians::same_units $written $kit

    set rows {}
    set all_leakage {}
    set all_energy {}
    foreach cell $cells {
        set own [dict get $written cells $cell]
        set reference [dict get $kit cells $cell]
        set leakage [power_medians::leakage_errors $cell $own $reference $library $kit_library]
        set energy [power_medians::energy_errors $cell $own $reference $library $kit_library]
        lappend all_leakage {*}$leakage
        lappend all_energy {*}$energy
        lappend rows [concat [list $cell] [power_medians::summary $leakage] [power_medians::summary $energy]]
    }
    lappend rows [concat all [power_medians::summary $all_leakage] [power_medians::summary $all_energy]]
    return $rows
}
