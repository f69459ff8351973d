namespace eval ::soloseed::extraction {
    variable source schematic
    variable build build
    variable fresh 1
    variable ext_keywords {timestamp version tech style scale resistclasses parameters port node substrate
        cap device fet merge equiv killnode attr use subcap resist distance abstract}
}

# define_cell characterises the kit's schematic netlists, or these extracted from the kit's layout
# with -extract false the netlists that the library's own run extracted are read again
proc ::soloseed::set_netlist_source {source args} {
    set options [parse_options set_netlist_source {-build build -extract true} $args]
    if {$source ni {schematic extracted}} {
        fail "set_netlist_source: the source is schematic or extracted, not '$source'"
    }
    if {![string is boolean -strict [dict get $options -extract]]} {
        fail "set_netlist_source: -extract is true or false, not '[dict get $options -extract]'"
    }
    set extraction::source $source
    set extraction::build [dict get $options -build]
    set extraction::fresh [string is true [dict get $options -extract]]
    return $source
}

proc ::soloseed::extracted_netlist {cell schematic joined} {
    set path [file join $extraction::build extracted $cell.spice]
    if {$extraction::fresh} {
        return [extract_cell $cell -schematic $schematic -joined $joined -build $extraction::build]
    }
    if {![file readable $path]} {
        fail "$cell: no extracted netlist $path (the library's own flow extracts it)"
    }
    set subckt [read_subckt $path $cell]
    if {[dict get $subckt ports] ne [dict get $schematic ports]} {
        fail "$cell: the ports of $path are not the schematic's ([join [dict get $schematic ports]])"
    }
    return $subckt
}

# one Magic run per cell in a run folder of its own under the process's, so that two flows extracting at
# once never share one, then the netlist in schematic form
proc ::soloseed::extract_cell {cell args} {
    set options [parse_options extract_cell {-schematic {} -joined {} -build build -mag {} -magicrc {}} $args {-schematic}]
    set mag [dict get $options -mag]
    if {$mag eq ""} {
        set mag [file join [kit_get reference] mag $cell.mag]
    }
    set magicrc [dict get $options -magicrc]
    if {$magicrc eq ""} {
        set magicrc [file join [kit_get root] [kit_get name] libs.tech magic [kit_get name].magicrc]
    }
    foreach {what path} [list layout $mag "Magic set-up" $magicrc] {
        if {![file readable $path]} {
            fail "extract_cell $cell: no readable $what ($path)"
        }
    }
    set folder [file normalize [file join [dict get $options -build] extracted run [pid] $cell]]
    extraction::run_magic $cell $mag $magicrc $folder
    set result [extraction::netlist $cell [file join $folder $cell.ext] [file join $folder raw.spice] \
        [dict get $options -schematic] [dict get $options -joined]]
    set path [file join [dict get $options -build] extracted $cell.spice]
    write_text $path [dict get $result text]
    extraction::write_summary [file join [dict get $options -build] extracted $cell.tsv] $cell $result
    puts [format "soloseed: extracted %s, %d devices, %.3f fF of wiring" $cell \
        [dict get $result devices] [dict get $result wiring_ff]]
    read_subckt $path $cell
}

proc ::soloseed::extraction::run_magic {cell mag magicrc folder} {
    variable ::soloseed::root
    file delete -force $folder
    file mkdir $folder
    set script [file join $root magic extract.tcl]
    set log [file join $folder magic.log]
    set code [catch {
        exec env SOLOSEED_CELL=$cell SOLOSEED_MAG=[file normalize $mag] \
            sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >magic.log 2>&1} \
            extract $folder $magicrc $script
    } message]
    set text [expr {[file exists $log] ? [::soloseed::read_text $log] : ""}]
    if {$code} {
        ::soloseed::fail "extract_cell $cell: Magic failed ($message), see $log"
    }
    if {[regexp -line {^SOLOSEED_EXTRACT_FAILED (.*)$} $text -> reason]} {
        ::soloseed::fail "extract_cell $cell: Magic failed: $reason"
    }
    if {![regexp -line "^SOLOSEED_EXTRACTED [string map {. \\.} $cell]\$" $text]} {
        ::soloseed::fail "extract_cell $cell: Magic ended without extracting the cell, see $log"
    }
    foreach name [list $cell.ext raw.spice] {
        if {![file exists [file join $folder $name]]} {
            ::soloseed::fail "extract_cell $cell: Magic wrote no $name, see $log"
        }
    }
}

# ports, substrate and the pieces of each net, from the .ext file
proc ::soloseed::extraction::read_ext {path} {
    variable ext_keywords
    set text [::soloseed::read_text $path]
    set ports {}
    set pieces {}
    set substrate {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} keyword] || $keyword ni $ext_keywords} {
            ::soloseed::fail "$path:$number: unknown .ext line '$line'"
        }
        switch -- $keyword {
            port - node - substrate {
                if {[llength $line] < 5 || ![regexp {^"[^"\s]+"$} [lindex [regexp -all -inline {\S+} $line] 1]]} {
                    ::soloseed::fail "$path:$number: garbled $keyword line '$line'"
                }
                set name [lindex $line 1]
            }
        }
        switch -- $keyword {
            port { if {$name ni $ports} { lappend ports $name } }
            node { dict incr pieces $name }
            substrate { set substrate $name }
        }
    }
    if {$substrate eq ""} {
        ::soloseed::fail "$path: no substrate line"
    }
    dict create ports $ports pieces $pieces substrate $substrate
}

# logical lines of the ext2spice output, with its trailing $ comments dropped
proc ::soloseed::extraction::raw_lines {path} {
    ::soloseed::cdl::statements $path [regsub -all -line {\s\$.*$} [::soloseed::read_text $path] {}]
}

# the ext2spice output with continuations joined, in which anything but its own devices and capacitors fails
proc ::soloseed::extraction::read_raw {path cell} {
    set ports {}
    set devices {}
    set capacitors {}
    set state before
    foreach statement [raw_lines $path] {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        set where "$path:$number"
        switch -regexp -- "$state [lindex $fields 0]" {
            {^before \.subckt$} {
                if {[lindex $fields 1] ne $cell} {
                    ::soloseed::fail "$where: subcircuit [lindex $fields 1], not $cell"
                }
                set ports [lrange $fields 2 end]
                set state body
            }
            {^body X\S*$} { lappend devices [device $where $fields] }
            {^body C\S*$} { lappend capacitors [capacitor $where $fields] }
            {^body \.ends$} { set state after }
            default { ::soloseed::fail "$where: unexpected line '$line'" }
        }
    }
    if {$state ne "after"} {
        ::soloseed::fail "$path: no complete subcircuit $cell"
    }
    dict create ports $ports devices $devices capacitors $capacitors
}

proc ::soloseed::extraction::device {where fields} {
    if {[llength $fields] < 6 || ![string match sky130_fd_pr__* [lindex $fields 5]]} {
        ::soloseed::fail "$where: '[join $fields]' is not a device with four nodes and a kit model"
    }
    foreach parameter [lrange $fields 6 end] {
        if {![regexp {^([a-z0-9_]+)=(\S+)$} $parameter -> key value] || ![::soloseed::is_number $value]} {
            ::soloseed::fail "$where: parameter '$parameter' is not key=number"
        }
    }
    return $fields
}

# a capacitor as {node node femtofarads}, its nodes in order so that the file does not depend on Magic's
proc ::soloseed::extraction::capacitor {where fields} {
    if {[llength $fields] != 4 || ![regexp {^([0-9.eE+-]+)f?$} [lindex $fields 3] -> value]
            || ![::soloseed::is_number $value] || $value < 0} {
        ::soloseed::fail "$where: '[join $fields]' is not a capacitor of two nodes and femtofarads"
    }
    list {*}[lsort [lrange $fields 1 2]] $value
}

# the pin that the schematic gives every NMOS body
proc ::soloseed::extraction::body_pin {cell schematic} {
    set bodies {}
    foreach line [split [dict get $schematic text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xm]*} [lindex $fields 0]] && [string match *nfet* [lindex $fields 5]]} {
            set body [lindex $fields 4]
            if {$body ni $bodies} {
                lappend bodies $body
            }
        }
    }
    if {[llength $bodies] != 1 || [lindex $bodies 0] ni [dict get $schematic ports]} {
        ::soloseed::fail "extract_cell $cell: the schematic's NMOS bodies are on [join $bodies {, }], not on one pin"
    }
    lindex $bodies 0
}

# pieces of one net in the lone cell that the row joins must be listed, and only those
proc ::soloseed::extraction::check_pieces {cell ext joined} {
    set pieces [dict get $ext pieces]
    dict incr pieces [dict get $ext substrate]
    dict for {net count} $pieces {
        if {$count > 1 && $net ni $joined} {
            ::soloseed::fail "extract_cell $cell: $net is drawn in $count pieces, and the cell does not join it"
        }
    }
    foreach net $joined {
        if {![dict exists $pieces $net] || [dict get $pieces $net] < 2} {
            ::soloseed::fail "extract_cell $cell: $net is joined, but it is not drawn in pieces"
        }
    }
}

proc ::soloseed::extraction::rename {nodes map} {
    lmap node $nodes {expr {[dict exists $map $node] ? [dict get $map $node] : $node}}
}

# the netlist in the schematic's port order, substrate on the NMOS body pin, floating nets dropped
proc ::soloseed::extraction::netlist {cell ext_path raw_path schematic joined} {
    set ext [read_ext $ext_path]
    set raw [read_raw $raw_path $cell]
    check_pieces $cell $ext $joined
    set body [body_pin $cell $schematic]
    set map [expr {[dict get $ext substrate] eq $body ? {} : [list [dict get $ext substrate] $body]}]

    set devices {}
    set connected [rename [dict get $raw ports] $map]
    if {$map ne ""} {
        lappend connected $body
    }
    foreach fields [dict get $raw devices] {
        set nodes [rename [lrange $fields 1 4] $map]
        if {[string match *nfet* [lindex $fields 5]] && [lindex $nodes 3] ne $body} {
            ::soloseed::fail "extract_cell $cell: NMOS [lindex $fields 0] has its body on [lindex $nodes 3], not $body"
        }
        lappend devices [join [list [lindex $fields 0] {*}$nodes {*}[lrange $fields 5 end]]]
        lappend connected {*}$nodes
    }
    check_ports $cell [dict get $schematic ports] $connected [rename [dict get $raw ports] $map] $map $body
    check_devices $cell $schematic $devices
    lassign [capacitors [dict get $raw capacitors] $map $connected] kept dropped

    set lines [list "* $cell extracted with Magic from the kit layout by soloseed, generated" \
        ".subckt $cell [join [dict get $schematic ports]]" {*}$devices]
    set wiring 0.0
    set number 0
    foreach capacitor $kept {
        lassign $capacitor first second value
        lappend lines "C$number $first $second [format %.6g $value]f"
        set wiring [expr {$wiring + $value}]
        incr number
    }
    lappend lines ".ends"
    dict create text "[join $lines \n]\n" devices [llength $devices] wiring_ff $wiring dropped $dropped \
        joined $joined substrate [list [dict get $ext substrate] $body]
}

proc ::soloseed::extraction::check_ports {cell wanted connected ports map body} {
    if {$map ne "" && $body ni $ports} {
        lappend ports $body
    }
    foreach port $wanted {
        if {$port ni $ports} {
            ::soloseed::fail "extract_cell $cell: the extracted netlist lacks the schematic's port $port"
        }
    }
    foreach port $ports {
        if {$port ni $wanted} {
            ::soloseed::fail "extract_cell $cell: the extracted netlist has port $port, which the schematic lacks"
        }
    }
}

# every transistor of the schematic has one of the same model, size and nets in the extraction
proc ::soloseed::extraction::check_devices {cell schematic devices} {
    set wanted [transistors $cell schematic [split [dict get $schematic text] \n]]
    set found [transistors $cell extracted $devices]
    if {[llength $wanted] != [llength $found]} {
        ::soloseed::fail "extract_cell $cell: the schematic has [llength $wanted] devices and the extraction [llength $found]"
    }
    lassign [classes [dict get $schematic ports] $wanted $found] wanted_kinds found_kinds
    set missing [unmatched $wanted $wanted_kinds $found_kinds]
    if {[llength $missing]} {
        set extra [lindex [unmatched $found $found_kinds $wanted_kinds] 0]
        ::soloseed::fail "extract_cell $cell: schematic device [describe [lindex $missing 0]] has no match in the\
            extraction, nor extracted device [describe $extra] in the schematic"
    }
}

# transistors as {name model size drain gate source body}, with m and mult expanded into parallel devices
proc ::soloseed::extraction::transistors {cell what lines} {
    set transistors {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] in {* .}} {
            continue
        }
        if {![string match -nocase x* [lindex $fields 0]] || [llength $fields] < 6} {
            ::soloseed::fail "extract_cell $cell: the $what line '$line' is no transistor"
        }
        set values {m 1 mult 1}
        foreach parameter [lrange $fields 6 end] {
            if {[regexp {^([^=]+)=(\S+)$} $parameter -> key value] && [string tolower $key] in {w l m mult}} {
                dict set values [string tolower $key] [spice_value $cell $value]
            }
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            ::soloseed::fail "extract_cell $cell: the $what line '$line' gives no w and l"
        }
        set size [format "w=%.6g l=%.6g" [dict get $values w] [dict get $values l]]
        set device [list [lindex $fields 0] [lindex $fields 5] $size {*}[lrange $fields 1 4]]
        for {set unit 0} {$unit < round([dict get $values m] * [dict get $values mult])} {incr unit} {
            lappend transistors $device
        }
    }
    return $transistors
}

proc ::soloseed::extraction::spice_value {cell text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([0-9.eE+-]+)(meg|[tgkmunpf])?$} $text -> number suffix] || ![::soloseed::is_number $number]} {
        ::soloseed::fail "extract_cell $cell: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return $number
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# partition refinement on both netlists together, so that equal kinds mean equal places in the circuit,
# stopped at the first round whose kinds differ, so that a fault is named by its nearest difference
proc ::soloseed::extraction::classes {ports wanted found} {
    set sides [list $wanted $found]
    set labels [lmap transistors $sides {initial_labels $ports $transistors}]
    set codes {}
    set count -1
    while 1 {
        set labels [lmap side $labels {encode codes $side}]
        set kinds [lmap transistors $sides side $labels {kinds $transistors $side}]
        set distinct [llength [lsort -unique [concat {*}[lmap side $labels {dict values $side}]]]]
        if {[lsort [lindex $kinds 0]] ne [lsort [lindex $kinds 1]] || $distinct == $count} {
            return $kinds
        }
        set count $distinct
        set labels [lmap transistors $sides side $labels side_kinds $kinds {relabel $transistors $side $side_kinds}]
    }
}

# ports keep their names, and every other net starts alike
proc ::soloseed::extraction::initial_labels {ports transistors} {
    set labels {}
    foreach transistor $transistors {
        foreach net [lrange $transistor 3 6] {
            dict set labels $net [expr {$net in $ports ? "port $net" : "internal"}]
        }
    }
    return $labels
}

proc ::soloseed::extraction::encode {codesName labels} {
    upvar 1 $codesName codes
    dict map {net label} $labels {
        if {![dict exists $codes $label]} {
            dict set codes $label [dict size $codes]
        }
        dict get $codes $label
    }
}

# drain and source are interchangeable
proc ::soloseed::extraction::kinds {transistors labels} {
    lmap transistor $transistors {
        lassign $transistor name model size drain gate source body
        list $model $size [dict get $labels $gate] [dict get $labels $body] \
            [lsort -integer [list [dict get $labels $drain] [dict get $labels $source]]]
    }
}

# each net's next label is its own with the kinds of its transistors and the terminal it is on each
proc ::soloseed::extraction::relabel {transistors labels kinds} {
    set touches {}
    foreach transistor $transistors kind $kinds {
        foreach net [lrange $transistor 3 6] terminal {diffusion gate diffusion body} {
            dict lappend touches $net [list $terminal $kind]
        }
    }
    dict map {net label} $labels {
        list $label [lsort [dict get $touches $net]]
    }
}

# transistors whose kind the other netlist lacks, each of the other's transistors matched once
proc ::soloseed::extraction::unmatched {transistors kinds others} {
    set counts {}
    foreach kind $others {
        dict incr counts $kind
    }
    set left {}
    foreach transistor $transistors kind $kinds {
        if {[dict exists $counts $kind] && [dict get $counts $kind] > 0} {
            dict incr counts $kind -1
        } else {
            lappend left $transistor
        }
    }
    return $left
}

proc ::soloseed::extraction::describe {transistor} {
    lassign $transistor name model size drain gate source body
    return "$name ($model $size, drain $drain, gate $gate, source $source, body $body)"
}

proc ::soloseed::extraction::add {dictName key value} {
    upvar 1 $dictName sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# capacitors merged by node pair and sorted; those on a net with no device and no port are dropped by net
proc ::soloseed::extraction::capacitors {capacitors map connected} {
    set pairs {}
    set dropped {}
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set pair [lsort [rename [list $first $second] $map]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set floating {}
        foreach node $pair {
            if {$node ni $connected} {
                lappend floating $node
            }
        }
        foreach node $floating {
            add dropped $node $value
        }
        if {[llength $floating] == 0} {
            add pairs $pair $value
        }
    }
    set kept {}
    foreach pair [lsort [dict keys $pairs]] {
        lappend kept [list {*}$pair [dict get $pairs $pair]]
    }
    list $kept $dropped
}

proc ::soloseed::extraction::write_summary {path cell result} {
    set rows [list [join {cell devices wiring_ff dropped_nets dropped_ff joined magic_substrate body_pin} \t]]
    set dropped_ff 0.0
    dict for {net value} [dict get $result dropped] {
        set dropped_ff [expr {$dropped_ff + $value}]
    }
    lappend rows [join [list $cell [dict get $result devices] [format %.5f [dict get $result wiring_ff]] \
        [expr {[dict size [dict get $result dropped]] ? [join [dict keys [dict get $result dropped]] ,] : "-"}] \
        [format %.5f $dropped_ff] [expr {[llength [dict get $result joined]] ? [join [dict get $result joined] ,] : "-"}] \
        {*}[dict get $result substrate]] \t]
    ::soloseed::write_text $path "[join $rows \n]\n"
}
