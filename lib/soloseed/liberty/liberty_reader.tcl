# statements are dicts: kind (group, simple, complex), name, args or value, body, line

namespace eval ::soloseed::liberty {
    variable token_pattern {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+}
}

proc ::soloseed::liberty::tokenize {text first_line} {
    variable token_pattern
    set tokens {}
    set line $first_line
    set position 0
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        lassign $span start end
        incr line [regexp -all \n [string range $text $position [expr {$start - 1}]]]
        set position $start
        lappend tokens [list [string range $text $start $end] $line]
    }
    return $tokens
}

proc ::soloseed::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# a comment becomes the newlines it held, so later line numbers stay right; with a fill character
# every other character of it becomes that one too, so offsets stay those of the file
proc ::soloseed::liberty::strip_comments {text {fill {}}} {
    set result {}
    set position 0
    foreach span [regexp -all -inline -indices {/\*.*?\*/} $text] {
        lassign $span start end
        append result [string range $text $position [expr {$start - 1}]]
        append result [regsub -all {[^\n]} [string range $text $start $end] $fill]
        set position [expr {$end + 1}]
    }
    append result [string range $text $position end]
}

proc ::soloseed::liberty::parse_text {text path {first_line 1}} {
    # comments and continuation lines, keeping the line count
    set text [strip_comments $text]
    set text [string map [list "\\\n" " \n"] $text]
    set tokens [tokenize $text $first_line]
    set index 0
    set statements [parse_body $tokens index $path 0]
    if {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] token line
        ::soloseed::fail "$path:$line: unexpected '$token' at top level"
    }
    return $statements
}

proc ::soloseed::liberty::parse_body {tokens indexName path depth} {
    upvar 1 $indexName index
    set statements {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] token line
        if {$token eq "\}"} {
            if {$depth == 0} {
                ::soloseed::fail "$path:$line: unmatched '\}'"
            }
            return $statements
        }
        if {$token eq ";"} {
            incr index
            continue
        }
        if {[string first $token "{}();:,"] >= 0} {
            ::soloseed::fail "$path:$line: expected a name, got '$token'"
        }
        set name $token
        incr index
        lassign [lindex $tokens $index] token
        if {$token eq ":"} {
            lappend statements [parse_simple $tokens index $path $name $line]
        } elseif {$token eq "("} {
            lappend statements [parse_complex_or_group $tokens index $path $depth $name $line]
        } else {
            ::soloseed::fail "$path:$line: $name is followed by '$token', not ':' or '('"
        }
    }
    return $statements
}

# a simple attribute from its ':' on
proc ::soloseed::liberty::parse_simple {tokens indexName path name line} {
    upvar 1 $indexName index
    incr index
    if {$index >= [llength $tokens]} {
        ::soloseed::fail "$path:$line: attribute $name has no value"
    }
    set value [unquote [lindex $tokens $index 0]]
    incr index
    if {[lindex $tokens $index 0] ne ";"} {
        ::soloseed::fail "$path:$line: attribute $name is not closed by ';'"
    }
    incr index
    dict create kind simple name $name value $value line $line
}

# a complex attribute or a group from its '(' on
proc ::soloseed::liberty::parse_complex_or_group {tokens indexName path depth name line} {
    upvar 1 $indexName index
    incr index
    set arguments [parse_arguments $tokens index $path $name $line]
    set token [lindex $tokens $index 0]
    if {$token eq "\{"} {
        incr index
        set body [parse_body $tokens index $path [expr {$depth + 1}]]
        if {$index >= [llength $tokens]} {
            ::soloseed::fail "$path:$line: group $name ([join $arguments {, }]) is never closed"
        }
        incr index
        return [dict create kind group name $name args $arguments body $body line $line]
    }
    if {$token eq ";"} {
        incr index
        return [dict create kind complex name $name args $arguments line $line]
    }
    ::soloseed::fail "$path:$line: $name (...) is followed by '$token', not '\{' or ';'"
}

# the arguments up to and past the closing ')'
proc ::soloseed::liberty::parse_arguments {tokens indexName path name line} {
    upvar 1 $indexName index
    set arguments {}
    while {1} {
        if {$index >= [llength $tokens]} {
            ::soloseed::fail "$path:$line: '$name (' is never closed"
        }
        set token [lindex $tokens $index 0]
        incr index
        if {$token eq ")"} {
            return $arguments
        }
        if {$token eq ","} {
            continue
        }
        if {[string first $token "{};:("] >= 0} {
            ::soloseed::fail "$path:[lindex $tokens [expr {$index - 1}] 1]: unexpected '$token' in the arguments of $name"
        }
        lappend arguments [unquote $token]
    }
}

proc ::soloseed::liberty::find {statements kind name} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc ::soloseed::liberty::attribute {statements name {default {}}} {
    foreach statement [find $statements simple $name] {
        return [dict get $statement value]
    }
    return $default
}

proc ::soloseed::liberty::numbers {arguments path line} {
    set values {}
    foreach argument $arguments {
        foreach item [split $argument ", "] {
            if {$item eq ""} {
                continue
            }
            if {![::soloseed::is_number $item]} {
                ::soloseed::fail "$path:$line: '$item' is not a number"
            }
            lappend values [expr {double($item)}]
        }
    }
    return $values
}

# the span of a group whose opening brace is at open, skipping quoted text
proc ::soloseed::liberty::group_end {text open path} {
    set depth 0
    set position $open
    while {[regexp -start $position -indices {[{}"]} $text span]} {
        set at [lindex $span 0]
        set character [string index $text $at]
        if {$character eq "\""} {
            set close [string first "\"" $text [expr {$at + 1}]]
            if {$close < 0} {
                ::soloseed::fail "$path:[::soloseed::line_of $text $at]: unterminated string"
            }
            set position [expr {$close + 1}]
            continue
        }
        if {$character eq "\{"} {
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                return $at
            }
        }
        set position [expr {$at + 1}]
    }
    ::soloseed::fail "$path:[::soloseed::line_of $text $open]: group is never closed"
}

proc ::soloseed::liberty::cell_text {text cell path} {
    set quoted [regsub -all {[^A-Za-z0-9_]} $cell {\\&}]
    set pattern [string map [list @CELL@ $quoted] {cell\s*\(\s*"?@CELL@"?\s*\)\s*\{}]
    if {![regexp -indices $pattern $text span]} {
        ::soloseed::fail "$path: no cell $cell"
    }
    set start [lindex $span 0]
    set open [lindex $span 1]
    set end [group_end $text $open $path]
    set line [::soloseed::line_of $text $start]
    # a group left open inside the cell makes the library's own brace close it
    set rest [string range $text [expr {$end + 1}] end]
    if {[string trim $rest] eq "" || [regexp -indices {\n\s*cell\s*\(} [string range $text $open $end] nested]} {
        ::soloseed::fail "$path:$line: a group inside cell $cell is never closed"
    }
    list [string range $text $start $end] $line
}

# the library group up to its first cell, which must still be open there
proc ::soloseed::liberty::parse_library_header {text path} {
    set tokens [tokenize [string map [list "\\\n" " \n"] [strip_comments $text]] 1]
    set opening [lmap token [lrange $tokens 0 4] {lindex $token 0}]
    if {[lindex $opening 0] ne "library" || [lindex $opening 1] ne "(" || [lindex $opening 3] ne ")"
            || [lindex $opening 4] ne "\{"} {
        ::soloseed::fail "$path:[lindex $tokens 0 1]: the file does not open with 'library (NAME) \{'"
    }
    set index 5
    set body [parse_body $tokens index $path 1]
    if {$index < [llength $tokens]} {
        ::soloseed::fail "$path:[lindex $tokens $index 1]: unmatched '\}' closes the library group before its cells"
    }
    dict create name [unquote [lindex $opening 2]] args [list [unquote [lindex $opening 2]]] body $body
}

# library attributes, templates, voltage names and the index grids of the cells asked for
proc ::soloseed::liberty::read_header {path cells} {
    set text [::soloseed::read_text $path]
    set first_cell [regexp -indices -inline {\n\s*cell\s*\(} $text]
    if {$first_cell eq ""} {
        ::soloseed::fail "$path: no cell group, so no library header can be told apart"
    }
    set library [parse_library_header [string range $text 0 [lindex $first_cell 0 0]] $path]

    set header [dict create path $path name [lindex [dict get $library args] 0] \
        attributes {} units {} voltage_map {} operating_conditions {} templates {} power_templates {} grids {}]
    foreach statement [dict get $library body] {
        switch [dict get $statement kind] {
            simple {
                dict set header attributes [dict get $statement name] [dict get $statement value]
            }
            complex {
                header_complex header $statement $path
            }
            group {
                header_group header $statement
            }
        }
    }
    require_header_attributes $header $path
    dict set header units time [time_scale [dict get $header attributes time_unit] $path]
    dict set header units capacitance [capacitance_scale [dict get $header attributes capacitive_load_unit] $path]

    foreach cell $cells {
        lassign [cell_text $text $cell $path] cell_group line
        set statements [parse_text $cell_group $path $line]
        dict set header grids $cell [cell_grids [lindex $statements 0] $path]
        dict set header cells $cell [cell_facts [lindex $statements 0]]
    }
    return $header
}

# voltage_map and capacitive_load_unit, the complex attributes the header keeps
proc ::soloseed::liberty::header_complex {headerName statement path} {
    upvar 1 $headerName header
    set arguments [dict get $statement args]
    switch [dict get $statement name] {
        voltage_map {
            lassign $arguments rail volts
            if {![::soloseed::is_number $volts]} {
                ::soloseed::fail "$path:[dict get $statement line]: voltage_map $rail has no numeric voltage"
            }
            dict set header voltage_map $rail $volts
        }
        capacitive_load_unit {
            dict set header attributes capacitive_load_unit $arguments
        }
    }
}

# operating_conditions and lu_table_template, the groups the header keeps
proc ::soloseed::liberty::header_group {headerName statement} {
    upvar 1 $headerName header
    set group_name [lindex [dict get $statement args] 0]
    switch [dict get $statement name] {
        operating_conditions {
            dict set header operating_conditions $group_name [simple_attributes [dict get $statement body]]
        }
        lu_table_template {
            dict set header templates $group_name [simple_attributes [dict get $statement body]]
        }
        power_lut_template {
            dict set header power_templates $group_name [template_sizes [dict get $statement body]]
        }
    }
}

# the variables of a template with the number of points in each index
proc ::soloseed::liberty::template_sizes {statements} {
    set sizes [simple_attributes $statements]
    foreach statement $statements {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] in {index_1 index_2}} {
            dict set sizes [dict get $statement name] [llength [split [lindex [dict get $statement args] 0] ,]]
        }
    }
    return $sizes
}

# the simple attributes of a group body by name, the last of a repeated name winning
proc ::soloseed::liberty::simple_attributes {statements} {
    set attributes {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "simple"} {
            dict set attributes [dict get $statement name] [dict get $statement value]
        }
    }
    return $attributes
}

proc ::soloseed::liberty::require_header_attributes {header path} {
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
                 capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library nom_voltage nom_temperature nom_process} {
        if {![dict exists $header attributes $key]} {
            ::soloseed::fail "$path: the library header has no $key"
        }
    }
}

proc ::soloseed::liberty::time_scale {unit path} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*(ps|ns|us)\s*$} $unit -> number suffix]} {
        ::soloseed::fail "$path: time_unit '$unit' is not understood"
    }
    expr {$number * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $suffix]}
}

# a voltage_unit or leakage_power_unit in volts or watts
proc ::soloseed::liberty::unit_scale {name text path} {
    set base [dict get {leakage_power_unit W voltage_unit V} $name]
    if {![regexp "^\\s*(\\S+?)\\s*(\[fpnum\]?)$base\\s*\$" $text -> number prefix] || ![::soloseed::is_number $number]} {
        ::soloseed::fail "$path: $name '$text' is not understood"
    }
    expr {$number * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1} $prefix]}
}

proc ::soloseed::liberty::capacitance_scale {arguments path} {
    lassign $arguments number suffix
    set suffix [string tolower $suffix]
    if {![::soloseed::is_number $number] || ![dict exists {ff 1e-15 pf 1e-12} $suffix]} {
        ::soloseed::fail "$path: capacitive_load_unit '$arguments' is not understood"
    }
    expr {$number * [dict get {ff 1e-15 pf 1e-12} $suffix]}
}

# grids: list of {pin related_pin timing_type table index_1 index_2}; an input's own energy tables, in an
# internal_power group with no related_pin, come with the timing_type internal_power
proc ::soloseed::liberty::cell_grids {cell path} {
    set grids {}
    foreach pin [find [dict get $cell body] group pin] {
        set pin_name [lindex [dict get $pin args] 0]
        set groups [find [dict get $pin body] group timing]
        foreach power [find [dict get $pin body] group internal_power] {
            if {[attribute [dict get $power body] related_pin] eq ""} {
                lappend groups $power
            }
        }
        foreach timing $groups {
            set timing_body [dict get $timing body]
            set related [attribute $timing_body related_pin]
            set timing_type [expr {[dict get $timing name] eq "internal_power" ? "internal_power"
                : [attribute $timing_body timing_type combinational]}]
            foreach table [dict get $timing body] {
                if {[dict get $table kind] ne "group"} {
                    continue
                }
                set index_1 {}
                set index_2 {}
                foreach item [dict get $table body] {
                    if {[dict get $item kind] ne "complex"} {
                        continue
                    }
                    switch [dict get $item name] {
                        index_1 { set index_1 [numbers [dict get $item args] $path [dict get $item line]] }
                        index_2 { set index_2 [numbers [dict get $item args] $path [dict get $item line]] }
                    }
                }
                lappend grids [dict create pin $pin_name related_pin $related timing_type $timing_type \
                    table [dict get $table name] index_1 $index_1 index_2 $index_2]
            }
        }
    }
    return $grids
}

# only names are kept, so no figure of a kit cell reaches the written library
proc ::soloseed::liberty::cell_facts {cell} {
    set pins {}
    foreach pin [find [dict get $cell body] group pin] {
        lappend pins [lindex [dict get $pin args] 0]
    }
    set pg_pins {}
    foreach pg_pin [find [dict get $cell body] group pg_pin] {
        lappend pg_pins [lindex [dict get $pg_pin args] 0]
    }
    dict create pins $pins pg_pins $pg_pins footprint [attribute [dict get $cell body] cell_footprint]
}

# a written table: its index and its rows of values
proc ::soloseed::liberty::table_values {table path} {
    set found {}
    foreach item [dict get $table body] {
        if {[dict get $item kind] eq "complex" && [dict get $item name] in {index_1 index_2 values}} {
            dict set found [dict get $item name] [list [dict get $item args] [dict get $item line]]
        }
    }
    # a table over one axis, such as a pulse width or an input pin's energy, has no index_2 and one row of values
    set one_axis [expr {[constraint_table [dict get $table name]] || [power_table [dict get $table name]]}]
    set axes [expr {[dict exists $found index_2] || !$one_axis ? {index_1 index_2} : {index_1}}]
    foreach key [concat $axes values] {
        if {![dict exists $found $key]} {
            ::soloseed::fail "$path:[dict get $table line]: table [dict get $table name] has no $key"
        }
    }
    lassign [dict get $found index_1] arguments line
    set index_1 [numbers $arguments $path $line]
    lassign [dict get $found values] arguments values_line
    set rows [lmap row $arguments {numbers [list $row] $path $values_line}]
    if {$axes eq "index_1"} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index_1]} {
            ::soloseed::fail "$path:$values_line: table [dict get $table name] over index_1 alone needs one row of [llength $index_1] values"
        }
        return [dict create index_1 $index_1 index_2 {} values [lindex $rows 0] template [lindex [dict get $table args] 0]]
    }
    lassign [dict get $found index_2] arguments line
    set index_2 [numbers $arguments $path $line]
    if {[llength $rows] != [llength $index_1]} {
        ::soloseed::fail "$path:$values_line: table [dict get $table name] has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            ::soloseed::fail "$path:$values_line: a row of table [dict get $table name] has [llength $row] values for [llength $index_2] index_2 values"
        }
    }
    dict create index_1 $index_1 index_2 $index_2 values $rows template [lindex [dict get $table args] 0]
}

# the tables of a group body by name; a check names the tables that belong there
proc ::soloseed::liberty::group_tables {body path {owner {}} {check {}}} {
    set tables {}
    foreach table $body {
        if {[dict get $table kind] ne "group"} {
            continue
        }
        if {$check ne "" && ![{*}$check [dict get $table name]]} {
            ::soloseed::fail "$path:[dict get $table line]: $owner holds [dict get $table name], not a power table"
        }
        dict set tables [dict get $table name] [table_values $table $path]
    }
    return $tables
}

proc ::soloseed::liberty::timing_arcs {pin_group path} {
    set arcs {}
    foreach timing [find [dict get $pin_group body] group timing] {
        set body [dict get $timing body]
        set tables [group_tables $body $path]
        lappend arcs [dict create related_pin [attribute $body related_pin] sense [attribute $body timing_sense] \
            type [attribute $body timing_type combinational] tables $tables line [dict get $timing line]]
    }
    return $arcs
}

proc ::soloseed::liberty::library_body {path} {
    set top [parse_text [::soloseed::read_text $path] $path]
    set library [lindex [find $top group library] 0]
    if {$library eq ""} {
        ::soloseed::fail "$path: no library group"
    }
    dict get $library body
}

# the value of a written table at a grid point, or nothing when either index lacks the point
proc ::soloseed::liberty::grid_value {table slew load} {
    set row [lsearch -exact -real [dict get $table index_1] $slew]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        return {}
    }
    list [lindex [dict get $table values] $row $column]
}

proc ::soloseed::liberty::constraint_table {name} {
    expr {$name in {rise_constraint fall_constraint}}
}

proc ::soloseed::liberty::power_table {name} {
    expr {$name in {rise_power fall_power power}}
}

# setup, hold, recovery, removal, pulse width and the like, which hold no delay tables
proc ::soloseed::liberty::constraint_type {type} {
    expr {[regexp {^(setup|hold|recovery|removal|skew|nochange)_} $type] || $type in {min_pulse_width minimum_period}}
}

# pins with their capacitances, timing arcs and energies, the cells' leakage, and the table templates, of a whole library
proc ::soloseed::liberty::read_library {path} {
    set top [parse_text [::soloseed::read_text $path] $path]
    set library [lindex [find $top group library] 0]
    if {$library eq ""} {
        ::soloseed::fail "$path: no library group"
    }
    set body [dict get $library body]
    set templates {}
    foreach group [concat [find $body group lu_table_template] [find $body group power_lut_template]] {
        set template_body [dict get $group body]
        dict set templates [lindex [dict get $group args] 0] \
            [list [attribute $template_body variable_1] [attribute $template_body variable_2]]
    }
    set voltage_map {}
    foreach statement [find $body complex voltage_map] {
        lassign [dict get $statement args] rail volts
        if {[llength [dict get $statement args]] != 2 || ![::soloseed::is_number $volts]} {
            ::soloseed::fail "$path:[dict get $statement line]: voltage_map ([join [dict get $statement args] {, }]) is not a name and a voltage"
        }
        dict set voltage_map $rail [expr {double($volts)}]
    }
    set load_unit [lindex [find $body complex capacitive_load_unit] 0]
    set cells {}
    foreach group [find $body group cell] {
        dict set cells [lindex [dict get $group args] 0] [cell_facts_written $group $path]
    }
    dict create path $path name [lindex [dict get $library args] 0] templates $templates cells $cells \
        attributes [simple_attributes $body] voltage_map $voltage_map \
        capacitive_load_unit [expr {$load_unit eq "" ? {} : [dict get $load_unit args]}]
}

proc ::soloseed::liberty::cell_facts_written {group path} {
    set body [dict get $group body]
    set pins {}
    foreach pin [find $body group pin] {
        set pin_body [dict get $pin body]
        set facts [dict create direction [attribute $pin_body direction] line [dict get $pin line]]
        foreach key {capacitance rise_capacitance fall_capacitance function related_power_pin} {
            dict set facts $key [attribute $pin_body $key]
        }
        dict set facts arcs [timing_arcs $pin $path]
        dict set facts internal_power [internal_power $pin $path]
        dict set pins [lindex [dict get $pin args] 0] $facts
    }
    set pg_pins {}
    foreach pg_pin [find $body group pg_pin] {
        set pg_body [dict get $pg_pin body]
        dict set pg_pins [lindex [dict get $pg_pin args] 0] \
            [dict create pg_type [attribute $pg_body pg_type] voltage_name [attribute $pg_body voltage_name]]
    }
    set latch {}
    foreach latch_group [find $body group latch] {
        lassign [dict get $latch_group args] state state_n
        set latch [dict create state $state state_n $state_n \
            data_in [attribute [dict get $latch_group body] data_in] enable [attribute [dict get $latch_group body] enable]]
    }
    set cell_leakage [attribute $body cell_leakage_power]
    if {$cell_leakage ne "" && ![::soloseed::is_number $cell_leakage]} {
        ::soloseed::fail "$path:[dict get $group line]: cell_leakage_power '$cell_leakage' is not a number"
    }
    dict create pins $pins pg_pins $pg_pins latch $latch area [attribute $body area] line [dict get $group line] \
        cell_leakage_power $cell_leakage leakage [leakage_groups $body $path]
}

# leakage_power groups as when, related_pg_pin and value, either name empty where the group has none
proc ::soloseed::liberty::leakage_groups {body path} {
    set groups {}
    foreach group [find $body group leakage_power] {
        set group_body [dict get $group body]
        set value [attribute $group_body value]
        if {![::soloseed::is_number $value]} {
            ::soloseed::fail "$path:[dict get $group line]: leakage_power has value '$value', not a number"
        }
        lappend groups [dict create when [attribute $group_body when] \
            related_pg_pin [attribute $group_body related_pg_pin] value [expr {double($value)}] line [dict get $group line]]
    }
    return $groups
}

proc ::soloseed::liberty::internal_power {pin_group path} {
    set groups {}
    foreach group [find [dict get $pin_group body] group internal_power] {
        set body [dict get $group body]
        set tables [group_tables $body $path internal_power ::soloseed::liberty::power_table]
        lappend groups [dict create related_pin [attribute $body related_pin] \
            related_pg_pin [attribute $body related_pg_pin] when [attribute $body when] tables $tables line [dict get $group line]]
    }
    return $groups
}
