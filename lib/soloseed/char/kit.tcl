namespace eval ::soloseed {
    variable kit {}
    variable header {}
    variable header_text {}
    # grids and facts of kit cells by header file and cell, kept when the header is read again
    variable kit_cells {}
}

proc ::soloseed::set_kit {name args} {
    variable kit
    set options [parse_options set_kit {-library sky130_fd_sc_hd -root {}} $args]
    set root [dict get $options -root]
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "set_kit: PDK_ROOT is not set and no -root was given"
        }
        set root $::env(PDK_ROOT)
    }
    set folder [file join $root $name]
    if {![file isdirectory $folder]} {
        set installed [lsort [glob -nocomplain -tails -types d -directory $root *]]
        fail "set_kit: kit $name is not installed under $root (installed: [join $installed {, }])"
    }
    set library [dict get $options -library]
    set reference [file join $folder libs.ref $library]
    if {![file isdirectory $reference]} {
        fail "set_kit: kit $name has no cell library $library ($reference)"
    }
    set models [file join $folder libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "set_kit: kit $name has no combined model library ($models)"
    }
    set kit [dict create name $name root $root library $library reference $reference models $models \
        spice [file join $reference spice $library.spice] \
        cdl [file join $reference cdl $library.cdl] \
        lef [file join $reference lef $library.lef] \
        lib [file join $reference lib]]
    return $name
}

proc ::soloseed::kit_get {key} {
    variable kit
    if {$kit eq ""} {
        fail "no kit: call set_kit first"
    }
    dict get $kit $key
}

proc ::soloseed::read_liberty_header {path args} {
    variable header
    variable header_text
    set options [parse_options read_liberty_header {-cells {}} $args]
    if {![file exists $path] && [file pathtype $path] eq "relative" && [dict exists $::soloseed::kit lib]} {
        set path [file join [kit_get lib] $path]
    }
    set header [liberty::read_header $path [dict get $options -cells]]
    set header_text {}
    return [dict get $header name]
}

proc ::soloseed::header_get {args} {
    variable header
    if {$header eq ""} {
        fail "no Liberty header: call read_liberty_header first"
    }
    dict get $header {*}$args
}

# grids of a kit cell, read on first use
proc ::soloseed::kit_grids {cell} {
    variable header
    variable header_text
    variable kit_cells
    if {[dict exists $header grids $cell]} {
        return [dict get $header grids $cell]
    }
    set path [header_get path]
    set key [list [file normalize $path] [file mtime $path] [file size $path] $cell]
    if {![dict exists $kit_cells $key]} {
        if {$header_text eq ""} {
            set header_text [read_text $path]
        }
        lassign [liberty::cell_text $header_text $cell $path] cell_group line
        set statements [liberty::parse_text $cell_group $path $line]
        dict set kit_cells $key [dict create grids [liberty::cell_grids [lindex $statements 0] $path] \
            facts [liberty::cell_facts [lindex $statements 0]]]
    }
    dict set header grids $cell [dict get $kit_cells $key grids]
    dict set header cells $cell [dict get $kit_cells $key facts]
    return [dict get $header grids $cell]
}

# the kit cell's cell_footprint, empty where it has none
proc ::soloseed::kit_footprint {cell} {
    kit_grids $cell
    header_get cells $cell footprint
}

proc ::soloseed::lef_area {lef cell} {
    set text [read_text $lef]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        fail "$lef: no MACRO $cell"
    }
    set end [string first "END $cell\n" $text $start]
    if {$end < 0} {
        fail "$lef:[line_of $text $start]: MACRO $cell has no END"
    }
    set body [string range $text $start $end]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        fail "$lef:[line_of $text $start]: MACRO $cell has no SIZE"
    }
    expr {$width * $height}
}
