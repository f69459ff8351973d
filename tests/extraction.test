package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases extraction]
set build [makeDirectory extraction_build[pid]]
soloseed::set_kit sky130A -library sky130_fd_sc_hd

proc schematic {} {
    soloseed::read_subckt [file join $::cases inverter_schematic.spice] inverter
}

# a copy of a case file with one line replaced
proc edited {name pattern replacement} {
    set text [soloseed::read_text [file join $::cases $name]]
    set path [file join $::build edited_[pid]_$name]
    soloseed::write_text $path [regsub -line $pattern $text $replacement]
    return $path
}

proc hand_netlist {args} {
    set ext [file join $::cases inverter.ext]
    set raw [file join $::cases inverter.spice]
    foreach {key path} $args {
        set $key $path
    }
    soloseed::extraction::netlist inverter $ext $raw [schematic] {}
}

proc kit_subckt {cell} {
    if {$cell eq "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"} {
        return [soloseed::read_cdl_subckt [soloseed::kit_get cdl] $cell]
    }
    soloseed::read_subckt [soloseed::kit_get spice] $cell
}

proc kit_extract {cell args} {
    soloseed::extract_cell $cell -schematic [kit_subckt $cell] -build $::build {*}$args
}

# the bodies of every NMOS of a netlist
proc nmos_bodies {text} {
    set bodies {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $fields 0]] && [string match *nfet* [lindex $fields 5]]} {
            lappend bodies [lindex $fields 4]
        }
    }
    lsort -unique $bodies
}

# names, sizes and times of the kit's layout folder
proc kit_folder {} {
    set listing {}
    foreach path [lsort [glob -directory [file join [soloseed::kit_get reference] mag] *]] {
        file stat $path facts
        lappend listing [list [file tail $path] $facts(size) $facts(mtime)]
    }
    return $listing
}

test hand-substrate-renamed {Magic's substrate goes to the schematic's NMOS body pin, and that pin becomes a port} -body {
    set result [hand_netlist]
    list [dict get $result substrate] [nmos_bodies [dict get $result text]] \
        [lindex [regexp -inline -line {^\.subckt .*$} [dict get $result text]] 0]
} -result {{VSUBS VNB} VNB {.subckt inverter VPWR A Y VGND VNB VPB}}

# by hand: A-Y 0.25 + 0.5, VGND-Y 0.125, VNB-Y 1, VGND-VNB 2, and the floating well's 0.0625 dropped
test hand-capacitance {capacitors merged by node pair, summed, and a floating net dropped with its own} -body {
    set result [hand_netlist]
    list [format %.4f [dict get $result wiring_ff]] [dict get $result dropped] \
        [regexp -all -line {^C\d+ } [dict get $result text]] \
        [regexp -inline -line {^C\d+ A Y .*$} [dict get $result text]]
} -result {3.8750 {w_n38_261# 0.0625} 4 {{C0 A Y 0.75f}}}

test hand-garbled-ext {a line of no .ext kind fails with its line number} -body {
    hand_netlist ext [edited inverter.ext {^cap .*$} {capacity "Y" "A" 10}]
} -returnCodes error -match glob -result {*inverter.ext:20: unknown .ext line*}

test hand-garbled-ext-node {a node line without a quoted name fails} -body {
    hand_netlist ext [edited inverter.ext {^node "Y" } {node Y }]
} -returnCodes error -match glob -result {*: garbled node line*}

test hand-no-substrate {an .ext file with no substrate line fails} -body {
    hand_netlist ext [edited inverter.ext {^substrate .*$} {}]
} -returnCodes error -match glob -result {*: no substrate line}

test hand-garbled-netlist {a netlist line that is neither device nor capacitor fails with its line number} -body {
    hand_netlist raw [edited inverter.spice {^C3 .*$} {R3 Y VSUBS 1k}]
} -returnCodes error -match glob -result {*inverter.spice:9: unexpected line 'R3 Y VSUBS 1k'}

test hand-garbled-capacitor {a capacitor in other units fails} -body {
    hand_netlist raw [edited inverter.spice {^C3 .*$} {C3 Y VSUBS 1.0p}]
} -returnCodes error -match glob -result {*: 'C3 Y VSUBS 1.0p' is not a capacitor*}

test hand-garbled-device {a device with a parameter that is no number fails} -body {
    hand_netlist raw [edited inverter.spice {w=1 l=0.15$} {w=wide l=0.15}]
} -returnCodes error -match glob -result {*: parameter 'w=wide' is not key=number}

test hand-no-ends {a netlist cut short fails} -body {
    hand_netlist raw [edited inverter.spice {^\.ends$} {}]
} -returnCodes error -match glob -result {*: no complete subcircuit inverter}

test hand-missing-port {a schematic port that the extraction lacks fails with its name} -body {
    hand_netlist raw [edited inverter.spice {^\.subckt .*$} {.subckt inverter A VGND VPB Y}]
} -returnCodes error -result {extract_cell inverter: the extracted netlist lacks the schematic's port VPWR}

test hand-extra-port {a port that the schematic lacks fails with its name} -body {
    hand_netlist raw [edited inverter.spice {^\.subckt .*$} {.subckt inverter A VGND VPB VPWR Y SLEEP}]
} -returnCodes error -result {extract_cell inverter: the extracted netlist has port SLEEP, which the schematic lacks}

test hand-body-elsewhere {an NMOS whose body is not on the substrate fails} -body {
    hand_netlist raw [edited inverter.spice {VGND VSUBS sky130_fd_pr__nfet} {VGND VGND sky130_fd_pr__nfet}]
} -returnCodes error -result {extract_cell inverter: NMOS X0 has its body on VGND, not VNB}

test hand-split-net {a net drawn in two pieces that the cell does not join fails} -body {
    hand_netlist ext [edited inverter.ext {^substrate .*$} "node \"VGND\" 1 1 0 0 m1 0 0\nsubstrate \"VSUBS\" 0 0 0 0 pw 0 0"]
} -returnCodes error -result {extract_cell inverter: VGND is drawn in 2 pieces, and the cell does not join it}

test hand-two-bodies {a schematic with NMOS bodies on two pins fails} -body {
    set schematic [schematic]
    dict set schematic text [string map {{VGND VNB sky130} {VGND VGND sky130}} [dict get $schematic text]]
    append schematic ""
    dict set schematic text "[dict get $schematic text]\nX2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    soloseed::extraction::netlist inverter [file join $cases inverter.ext] [file join $cases inverter.spice] $schematic {}
} -returnCodes error -match glob -result {*NMOS bodies are on VGND, VNB, not on one pin}

test hand-continued {a .subckt line and a device line continued with + read as joined} -body {
    set continued [hand_netlist raw [file join $cases inverter_continued.spice]]
    list [expr {[dict get $continued text] eq [dict get [hand_netlist] text]}] [dict get $continued devices] \
        [lindex [regexp -inline -line {^X0 .*$} [dict get $continued text]] 0]
} -result {1 2 {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15}}

test hand-continued-first {a continuation with no line before it fails with its line number} -body {
    hand_netlist raw [edited inverter_continued.spice {^\* NGSPICE .*$} {+ VPB VPWR Y}]
} -returnCodes error -match glob -result {*inverter_continued.spice:1: continuation '+ VPB VPWR Y' has no line before it}

test hand-device-missing {an extraction short of a schematic device fails on the count} -body {
    hand_netlist raw [edited inverter.spice {^X1 .*$} {}]
} -returnCodes error -result {extract_cell inverter: the schematic has 2 devices and the extraction 1}

test hand-device-connection {a device on other nets than the schematic's fails with both named} -body {
    hand_netlist raw [edited inverter.spice {^X0 Y A } {X0 A Y }]
} -returnCodes error -result {extract_cell inverter: schematic device X0 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, drain Y, gate A, source VGND, body VNB) has no match in the extraction, nor extracted device X0 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, drain A, gate Y, source VGND, body VNB) in the schematic}

test hand-device-size {a device of another width than the schematic's fails} -body {
    hand_netlist raw [edited inverter.spice {w=0\.65 l=0\.15$} {w=0.6 l=0.15}]
} -returnCodes error -match glob -result {*: schematic device X0 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15,*extracted device X0 (sky130_fd_pr__nfet_01v8 w=0.6 l=0.15,*}

test hand-multiplier {a schematic device with m=2 matches two extracted devices in parallel, and not one} -body {
    set schematic [schematic]
    dict set schematic text [string map {{w=0.65 l=0.15} {w=0.65 l=0.15 m=2}} [dict get $schematic text]]
    set raw [edited inverter.spice {^X1 } \
        "X2 Y A VGND VSUBS sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\nX1 "]
    set ext [file join $cases inverter.ext]
    list [dict get [soloseed::extraction::netlist inverter $ext $raw $schematic {}] devices] \
        [catch {soloseed::extraction::netlist inverter $ext [file join $cases inverter.spice] $schematic {}} message] $message
} -result {3 1 {extract_cell inverter: the schematic has 3 devices and the extraction 2}}

test missing-layout {a cell with no layout fails with the cell named} -body {
    kit_extract sky130_fd_sc_hd__lpflow_inputiso1p_1 -mag [file join $build nokit_cell.mag]
} -returnCodes error -match glob -result {extract_cell sky130_fd_sc_hd__lpflow_inputiso1p_1: no readable layout*}

test missing-magicrc {a missing Magic set-up fails with the cell named} -body {
    kit_extract sky130_fd_sc_hd__lpflow_inputiso1p_1 -magicrc [file join $build nokit.magicrc]
} -returnCodes error -match glob -result {extract_cell sky130_fd_sc_hd__lpflow_inputiso1p_1: no readable Magic set-up*}

test empty-layout {a layout with nothing drawn fails on its missing ports} -body {
    set mag [file join $build sky130_fd_sc_hd__lpflow_inputiso1p_1.mag]
    soloseed::write_text $mag "magic\ntech sky130A\ntimestamp 0\n<< end >>\n"
    kit_extract sky130_fd_sc_hd__lpflow_inputiso1p_1 -mag $mag
} -returnCodes error -match glob -result {extract_cell sky130_fd_sc_hd__lpflow_inputiso1p_1: Magic wrote no *}

test kit-substrate-vnb {a cell with a VNB pin has its NMOS bodies and Magic's substrate on VNB} -body {
    set subckt [kit_extract sky130_fd_sc_hd__lpflow_inputiso1p_1]
    list [dict get $subckt ports] [nmos_bodies [dict get $subckt text]] \
        [lrange [split [string trim [soloseed::read_text [file join $build extracted sky130_fd_sc_hd__lpflow_inputiso1p_1.tsv]]] \n\t] end-1 end]
} -result {{A SLEEP VGND VNB VPB VPWR X} VNB {VNB VNB}}

test kit-substrate-vgnd {a cell with no VNB pin has its NMOS bodies and Magic's substrate on VGND} -body {
    set subckt [kit_extract sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1]
    list [dict get $subckt ports] [nmos_bodies [dict get $subckt text]]
} -result {{A VGND VPB VPWRIN VPWR X} VGND}

test kit-joined {the two VGND rails of lpflow_lsbuf_lh_isowell_4 are joined, and its floating well is dropped} -body {
    set subckt [kit_extract sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 -joined VGND]
    set text [dict get $subckt text]
    list [dict get $subckt ports] [regexp {w_n38_261#} $text] [regexp -all -line {^X} $text]
} -result {{A LOWLVPWR VGND VNB VPB VPWR X} 0 22}

test kit-not-joined {without the join the same cell fails} -body {
    kit_extract sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
} -returnCodes error -result {extract_cell sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: VGND is drawn in 2 pieces, and the cell does not join it}

test kit-joined-whole {joining a net that is drawn in one piece fails} -body {
    kit_extract sky130_fd_sc_hd__lpflow_inputiso1p_1 -joined VPWR
} -returnCodes error -result {extract_cell sky130_fd_sc_hd__lpflow_inputiso1p_1: VPWR is joined, but it is not drawn in pieces}

test kit-folder-unchanged {an extraction leaves the kit's layout folder as it was, and writes its .ext in the run folder} -body {
    set before [kit_folder]
    kit_extract sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    set first [soloseed::read_text [file join $build extracted sky130_fd_sc_hd__lpflow_clkbufkapwr_2.spice]]
    kit_extract sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    set second [soloseed::read_text [file join $build extracted sky130_fd_sc_hd__lpflow_clkbufkapwr_2.spice]]
    list [expr {[kit_folder] eq $before}] [expr {$first eq $second}] \
        [file exists [file join $build extracted run [pid] sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_clkbufkapwr_2.ext]]
} -result {1 1 1}

test define-joined-unknown {define_cell refuses a joined net that is no port} -body {
    set ::soloseed::extraction::source schematic
    soloseed::define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1 -joined VSS \
        -pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"}
} -returnCodes error -result {define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1: -joined names VSS, which is no port of the cell}

test define-extracted {define_cell in the extracted mode simulates the extracted netlist} -body {
    soloseed::set_netlist_source extracted -build $build
    soloseed::define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1 \
        -pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"}
    set subckt [soloseed::cell_get sky130_fd_sc_hd__lpflow_inputiso1p_1 subckt]
    list [file tail [dict get $subckt source]] [regexp -all -line {^C\d+ } [dict get $subckt text]]
} -cleanup {
    soloseed::set_netlist_source schematic
} -result {sky130_fd_sc_hd__lpflow_inputiso1p_1.spice 32}

test define-reused {with -extract false define_cell reads the netlist that the library's run wrote} -body {
    soloseed::set_netlist_source extracted -build $build -extract false
    set path [file join $build extracted sky130_fd_sc_hd__lpflow_inputiso1p_1.spice]
    file mtime $path 0
    soloseed::define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1 \
        -pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"}
    file mtime $path
} -cleanup {
    soloseed::set_netlist_source schematic
} -result 0

test define-reused-missing {with -extract false a cell with no extracted netlist fails} -body {
    soloseed::set_netlist_source extracted -build [file join $build nokit] -extract false
    soloseed::define_cell sky130_fd_sc_hd__lpflow_inputiso1p_1 \
        -pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"}
} -cleanup {
    soloseed::set_netlist_source schematic
} -returnCodes error -match glob -result {sky130_fd_sc_hd__lpflow_inputiso1p_1: no extracted netlist *}

test source-unknown {a netlist source other than schematic or extracted fails} -body {
    soloseed::set_netlist_source nokit
} -returnCodes error -result {set_netlist_source: the source is schematic or extracted, not 'nokit'}

cleanupTests
