package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory writer_build[pid]]]

source [file join $root tests small_library.tcl]

# the nominal and operating conditions of a small library written at a corner
proc written_header {corner temperature vpwr} {
    set path [write_small_library $::build $corner $temperature $vpwr]
    set facts {}
    foreach line [split [soloseed::read_text $path] \n] {
        if {[regexp {^\s*(nom_voltage|nom_temperature|nom_process|process|voltage|temperature) : ([^;]+);} $line -> key value]} {
            lappend facts $key $value
        }
    }
    return $facts
}

test writer-nominal-corner {nominal and operating conditions come from the corner, not from a header at 1.8 V and 25 C} -body {
    written_header hot_corner 100 1.6
} -output {*} -match glob -result {nom_process 1.0000000 nom_temperature 100.0000000 nom_voltage 1.6000000 process 1.0000000 temperature 100.0000000 voltage 1.6000000}

test writer-nominal-header-equal {a corner equal to the header's nominal conditions writes them unchanged} -body {
    written_header tt_corner 25 1.8
} -output {*} -match glob -result {nom_process 1.0000000 nom_temperature 25.0000000 nom_voltage 1.8000000 process 1.0000000 temperature 25.0000000 voltage 1.8000000}

# footprints
set kit_library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# the cell's area line and the cell_footprint line right after it
proc written_footprint {options} {
    set text [soloseed::read_text [write_small_library $::build footprint 25 1.8 $options]]
    regexp {\n *(area : [^\n]*)\n *(cell_footprint : [^\n]*)} $text -> area footprint
    list $area $footprint
}

test footprint-kit {a cell without -footprint is written with its kit cell's cell_footprint, after its area} -body {
    written_footprint {-kit_cell small_buf_4}
} -output {*} -match glob -result {{area : 1.0000000;} {cell_footprint : "small_buf";}}

test footprint-given {-footprint overrides the kit cell's cell_footprint} -body {
    written_footprint {-kit_cell small_buf_4 -footprint rc_stage}
} -output {*} -match glob -result {{area : 1.0000000;} {cell_footprint : "rc_stage";}}

test footprint-none {a kit cell without cell_footprint and no -footprint make the writer fail and write nothing} -body {
    set path [file join $build footprint.lib]
    file delete $path
    list [catch {written_footprint {-kit_cell small_buf}} message] $message [file exists $path]
} -result {1 {write_liberty: cell rc_stage has no -footprint, and its kit cell small_buf has no cell_footprint} 0}

test footprint-no-kit-cell {a kit cell that the header lacks and no -footprint make the writer fail} -body {
    written_footprint {}
} -returnCodes error -match glob \
    -result "write_liberty: cell rc_stage has no -footprint, and its kit cell rc_stage cannot be read (*small_header.lib: no cell rc_stage)"

test footprint-quoted {a -footprint that would break its quotes fails} -body {
    written_footprint {-footprint {rc "stage}}
} -returnCodes error -result {define_cell rc_stage: -footprint is a name without quotes, backslashes or spaces, not 'rc "stage'}

test swap-mode {the library lets tools swap cells of one footprint, as the kit's libraries do} -body {
    set body [soloseed::liberty::library_body [write_small_library $::build swap_mode 25 1.8]]
    soloseed::liberty::attribute $body in_place_swap_mode
} -output {*} -match glob -result match_footprint

# the kit's tt library cut down to its header and its lpflow cells, written once, because finding a cell in
# the whole 12 MB file takes about a quarter of a second. The kit's cell_footprint of each cell is also
# taken here, from the text itself and not through the reader.
proc lpflow_kit {} {
    set path [file join $::build lpflow_tt.lib]
    if {[file exists $path]} {
        return $path
    }
    set text [soloseed::read_text $::kit_library]
    set groups {}
    set ::kit_footprints {}
    set position 0
    while {[set start [string first {cell ("sky130_fd_sc_hd__lpflow_} $text $position]] >= 0} {
        set open [string first "\{" $text $start]
        set position [soloseed::liberty::group_end $text $open $::kit_library]
        set group [string range $text $start $position]
        regexp {^cell \("([^"]+)"\)} $group -> cell
        set footprint {}
        regexp {\n\s*cell_footprint\s*:\s*"([^"]*)"\s*;} $group -> footprint
        dict set ::kit_footprints $cell $footprint
        lappend groups $group
    }
    set header [string range $text 0 [lindex [regexp -inline -indices {\n\s*cell\s*\(} $text] 0 0]]
    soloseed::write_text $path "$header    [join $groups "\n    "]\n\}\n"
    return $path
}

proc drive_family {cell} {
    regsub {^sky130_fd_sc_hd__(.*)_[0-9]+$} $cell {\1}
}

# cells whose footprint is not the kit's, the families with more than one footprint, and the footprints
# that more than one family carries
proc footprint_report {footprints} {
    set wrong {}
    set by_family {}
    set by_footprint {}
    dict for {cell footprint} $footprints {
        if {$footprint eq "" || ![dict exists $::kit_footprints $cell] || [dict get $::kit_footprints $cell] ne $footprint} {
            lappend wrong $cell
        }
        dict set by_family [drive_family $cell] $footprint 1
        dict set by_footprint $footprint [drive_family $cell] 1
    }
    set split [dict keys [dict filter $by_family script {family names} {expr {[dict size $names] > 1}}]]
    set shared {}
    dict for {footprint families} $by_footprint {
        if {[dict size $families] > 1} {
            lappend shared $footprint [lsort [dict keys $families]]
        }
    }
    list $wrong $split $shared
}

# every cell of lpflow.tcl, each arc with a made-up table, written at a made-up corner
proc write_lpflow {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header [lpflow_kit]
    soloseed::set_corner lpflow_corner -process tt -temp 25 \
        -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.2 VPWRIN 1.2}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
    foreach cell $::soloseed::cell_order {
        set arcs [lmap arc [soloseed::cell_get $cell arcs] {made_up_arc}]
        dict set soloseed::results lpflow_corner $cell [dict create arcs $arcs capacitance {} clamp {} constraints {}]
    }
    set path [file join $::build lpflow.lib]
    soloseed::write_liberty $path
    return $path
}

set shared_footprint {sky130_fd_sc_hd__lsbuf_lh_isowell_tap {lpflow_lsbuf_lh_isowell lpflow_lsbuf_lh_isowell_tap}}

test footprint-kit-lpflow {the reader gives each of the kit's 34 lpflow cells its cell_footprint, one per drive family} -body {
    soloseed::read_liberty_header [lpflow_kit]
    set read {}
    foreach cell [dict keys $::kit_footprints] {
        dict set read $cell [soloseed::kit_footprint $cell]
    }
    list [dict size $read] {*}[footprint_report $read]
} -result [list 34 {} {} $shared_footprint]

test footprint-written-lpflow {every cell of lpflow.tcl is written with the kit's cell_footprint, one per drive family} -body {
    set written {}
    foreach group [soloseed::liberty::find [soloseed::liberty::library_body [write_lpflow]] group cell] {
        dict set written [lindex [dict get $group args] 0] [soloseed::liberty::attribute [dict get $group body] cell_footprint]
    }
    list [expr {[llength $::soloseed::cell_order] > 0 && [dict keys $written] eq $::soloseed::cell_order}] \
        {*}[footprint_report $written]
} -output {*} -match glob -result [list 1 {} {} $shared_footprint]

cleanupTests
