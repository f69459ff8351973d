package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require soloseed

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

proc define_options_iso {args} {
    soloseed::define_cell options_iso -netlist [case options_iso.spice] -area 6.25 -footprint options_iso \
        -pg_pins {{VPWR primary_power} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
        -functions {X "(A) | (SLEEP)"} {*}$args
}

proc save_cells {} {
    set ::saved_cells [list $::soloseed::cells $::soloseed::cell_order]
}

proc restore_cells {} {
    lassign $::saved_cells ::soloseed::cells ::soloseed::cell_order
}

# parse_options
test parse-defaults {defaults stand where no option is given} -body {
    soloseed::parse_options demo {-alpha 1 -beta 2} {-beta 3}
} -result {-alpha 1 -beta 3}

test parse-unknown {an unknown option is named with the known ones} -body {
    soloseed::parse_options demo {-alpha 1 -beta 2} {-gamma 3}
} -returnCodes error -result {demo: unknown option -gamma (expected one of -alpha, -beta)}

test parse-odd {an odd count of words fails} -body {
    soloseed::parse_options demo {-alpha 1 -beta 2} {-alpha 1 -beta}
} -returnCodes error -match glob -result {demo: options come in pairs*}

test parse-required {a missing required option is named} -body {
    soloseed::parse_options demo {-alpha {} -beta 2} {-beta 3} {-alpha}
} -returnCodes error -result {demo: missing option -alpha}

test parse-errorcode {option errors carry the SOLOSEED error code} -body {
    catch {soloseed::parse_options demo {-alpha 1} {-gamma 3}} message options
    dict get $options -errorcode
} -result SOLOSEED

# set_kit
test kit-unknown {set_kit nokit names nokit and every installed kit} -setup {
    set saved $::soloseed::kit
} -body {
    catch {soloseed::set_kit nokit} message
    set installed [glob -tails -types d -directory $env(PDK_ROOT) *]
    list [string match "*kit nokit*" $message] [expr {[llength $installed] > 0}] \
        [lsearch [lmap kit $installed {expr {[string first $kit $message] >= 0}}] 0] \
        [expr {$::soloseed::kit eq $saved}]
} -cleanup {
    set ::soloseed::kit $saved
} -result {1 1 -1 1}

test kit-flow {bin/soloseed exits non-zero and names nokit on stderr} -setup {
    close [file tempfile errors nokit_flow.stderr]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root bin soloseed] [case nokit_flow.tcl] 2> $errors} \
        message options]
    set status [dict get $options -errorcode]
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    list $code [lindex $status 0] [expr {[lindex $status 2] != 0}] [string match "*nokit*" $text]
} -cleanup {
    file delete $errors
} -result {1 CHILDSTATUS 1 1}

test flow-missing {bin/soloseed on a flow file that does not exist prints one line naming it and exits non-zero} -setup {
    close [file tempfile errors missing_flow.stderr]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $root bin soloseed] [case no_such_flow.tcl] 2> $errors} \
        message options]
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    list $code [lindex [dict get $options -errorcode] 0] [llength [split [string trim $text] \n]] \
        [string match "*no_such_flow.tcl*" $text] [string match "*while executing*" $text]
} -cleanup {
    file delete $errors
} -result {1 CHILDSTATUS 1 1 0}

test run-char-jobs {run_char refuses -jobs 0 before any deck is written or the cache read} -setup {
    set folder [file join [file dirname [file normalize [info script]]] jobs_build[pid]]
} -body {
    list [catch {soloseed::run_char -jobs 0 -build $folder} message] $message [file exists $folder]
} -cleanup {
    file delete -force $folder
} -result {1 {run_char: -jobs must be a positive integer, not '0'} 0}

# set_corner
test corner-process {a process that is no model section fails} -setup {
    set saved $::soloseed::corner
} -body {
    soloseed::set_corner tt_025C_1v80 -process tt_025C_1v80 -temp 25 -rails {VPWR 1.8 VGND 0}
} -cleanup {
    set ::soloseed::corner $saved
} -returnCodes error -result {set_corner: process 'tt_025C_1v80' is not a section of the combined model library}

test corner-rail {a non-numeric rail voltage fails} -setup {
    set saved $::soloseed::corner
} -body {
    soloseed::set_corner tt_025C_1v80 -process tt -temp 25 -rails {VPWR 1.8V VGND 0}
} -cleanup {
    set ::soloseed::corner $saved
} -returnCodes error -result {set_corner: rail VPWR has voltage '1.8V'}

test corner-unchanged {a rejected corner leaves the corner as it was} -setup {
    set saved $::soloseed::corner
    set ::soloseed::corner {name kept}
} -body {
    catch {soloseed::set_corner tt_025C_1v80 -process tt -temp 25 -rails {VPWR high VGND 0}}
    set ::soloseed::corner
} -cleanup {
    set ::soloseed::corner $saved
} -result {name kept}

test corner-missing {set_corner without -rails fails} -setup {
    set saved $::soloseed::corner
} -body {
    soloseed::set_corner tt_025C_1v80 -process tt -temp 25
} -cleanup {
    set ::soloseed::corner $saved
} -returnCodes error -result {set_corner: missing option -rails}

# define_cell
test cell-good {a complete definition is kept} -setup save_cells -body {
    define_options_iso
    list [soloseed::cell_get options_iso subckt ports] [dict keys [soloseed::cell_get options_iso pins]]
} -cleanup restore_cells -result {{A SLEEP VGND VNB VPB VPWR X} {A SLEEP X}}

test cell-unknown-pin {a pin that is no port of the netlist fails} -setup save_cells -body {
    define_options_iso -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {B input VPWR VGND} {X output VPWR VGND}}
} -cleanup restore_cells -returnCodes error -match glob -result {define_cell options_iso: unknown pin B *}

test cell-unknown-rail {a pin related to a rail that is no pg_pin fails} -setup save_cells -body {
    define_options_iso -pins {{A input KAPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}}
} -cleanup restore_cells -returnCodes error \
    -result {define_cell options_iso: pin A is related to 'KAPWR', which is no pg_pin of the cell}

test cell-rejected-unkept {a rejected cell is not kept} -setup save_cells -body {
    catch {define_options_iso -pins {{A input KAPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}}}
    list [dict exists $::soloseed::cells options_iso] [expr {"options_iso" in $::soloseed::cell_order}]
} -cleanup restore_cells -result {0 0}

# define_arc
test arc-good {a held arc on an explicit grid is kept} -setup {
    save_cells
    define_options_iso
} -body {
    soloseed::define_arc options_iso -from A -to X -sense positive_unate -when {SLEEP 0} \
        -index_1 {0.1 0.01} -index_2 {0.001 0.01}
    set arc [lindex [soloseed::cell_get options_iso arcs] 0]
    list [dict get $arc from] [dict get $arc to] [dict get $arc index_1]
} -cleanup restore_cells -result {A X {0.01 0.1}}

test arc-unknown-cell {an arc of an undefined cell fails} -setup save_cells -body {
    soloseed::define_arc sky130_fd_sc_hd__lpflow_isobufsrc_8 -from A -to X -sense negative_unate -when {SLEEP 0}
} -cleanup restore_cells -returnCodes error -result {unknown cell sky130_fd_sc_hd__lpflow_isobufsrc_8}

test arc-from-output {a -from that is no input fails} -setup {
    save_cells
    define_options_iso
} -body {
    soloseed::define_arc options_iso -from X -to X -sense positive_unate -when {A 0 SLEEP 0} \
        -index_1 {0.01 0.1} -index_2 {0.001 0.01}
} -cleanup restore_cells -returnCodes error -result {define_arc options_iso: -from X is no input of the cell}

test arc-unheld {an input left unheld by -when fails} -setup {
    save_cells
    define_options_iso
} -body {
    soloseed::define_arc options_iso -from A -to X -sense positive_unate \
        -index_1 {0.01 0.1} -index_2 {0.001 0.01}
} -cleanup restore_cells -returnCodes error -result {define_arc options_iso: -when does not hold input SLEEP}

test arc-rejected-unkept {a rejected arc is not kept} -setup {
    save_cells
    define_options_iso
} -body {
    catch {soloseed::define_arc options_iso -from A -to X -sense positive_unate \
        -index_1 {0.01 0.1} -index_2 {0.001 0.01}}
    soloseed::cell_get options_iso arcs
} -cleanup restore_cells -result {}

# rail maps and level-shifter data
proc define_options_shifter {args} {
    soloseed::define_cell options_iso -netlist [case options_iso.spice] -area 6.25 -footprint options_iso \
        -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPB VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
        -functions {X "(A) | (SLEEP)"} {*}$args
}

set shifter {type LH data A input_voltage_range {1.2 2.1} output_voltage_range {1.2 2.1} source "a test"}

test rail-map-default {each pg_pin is wired to the rail of its voltage_name} -setup save_cells -body {
    define_options_iso
    soloseed::cell_get options_iso rail_map
} -cleanup restore_cells -result {VPWR VPWR VGND VGND VPB VPB VNB VNB}

test rail-map-given {a given entry replaces the default one} -setup save_cells -body {
    define_options_iso -rail_map {VPWR VPB VPB VPWR}
    soloseed::cell_get options_iso rail_map
} -cleanup restore_cells -result {VPWR VPB VGND VGND VPB VPWR VNB VNB}

test rail-map-volts {the map sets the volts of each pg_pin at the corner} -setup {
    save_cells
    set saved_corner $::soloseed::corner
    soloseed::set_corner options -process tt -temp 25 -rails {VPWR 1.8 VGND 0 VPB 1.7 VNB 0}
} -body {
    define_options_iso -rail_map {VPWR VPB VPB VPWR}
    list [soloseed::rail_map options_iso] [soloseed::pin_swing options_iso A]
} -cleanup {
    restore_cells
    set ::soloseed::corner $saved_corner
} -result {{VPWR 1.7 VGND 0 VPB 1.8 VNB 0} {0 1.7}}

test rail-map-unknown {a rail map entry for no pg_pin fails} -setup save_cells -body {
    define_options_iso -rail_map {KAPWR VPWR}
} -cleanup restore_cells -returnCodes error \
    -result {define_cell options_iso: -rail_map names KAPWR, which is no pg_pin of the cell}

test rail-map-odd {an odd rail map fails} -setup save_cells -body {
    define_options_iso -rail_map {VPWR}
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: -rail_map takes pairs of pg_pin and rail}

test shifter-good {level-shifter data are kept with VPWR as the main rail} -setup save_cells -body {
    define_options_shifter -level_shifter $shifter
    list [dict get [soloseed::cell_get options_iso level_shifter] main_rail] \
        [dict get [soloseed::cell_get options_iso level_shifter] input_voltage_range]
} -cleanup restore_cells -result {VPWR {1.2 2.1}}

test shifter-missing {level-shifter data without a source fail} -setup save_cells -body {
    define_options_shifter -level_shifter [dict remove $shifter source]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: -level_shifter needs source}

test shifter-type {an unknown level_shifter_type fails} -setup save_cells -body {
    define_options_shifter -level_shifter [dict replace $shifter type LL]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: level_shifter type is LH, HL or HL_LH}

test shifter-data-output {an output as the data pin fails} -setup save_cells -body {
    define_options_shifter -level_shifter [dict replace $shifter data X]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: level_shifter data pin X is no input}

test shifter-range-falling {a range whose ends are equal or falling fails} -setup save_cells -body {
    list [catch {define_options_shifter -level_shifter [dict replace $shifter input_voltage_range {1.2 1.2}]}] \
        [catch {define_options_shifter -level_shifter [dict replace $shifter output_voltage_range {2.1 1.2}]}] \
        [catch {define_options_shifter -level_shifter [dict replace $shifter input_voltage_range {1.2 high}]}]
} -cleanup restore_cells -result {1 1 1}

test shifter-main-rail {a main rail that is no primary_power pg_pin fails} -setup save_cells -body {
    define_options_shifter -level_shifter [dict replace $shifter main_rail VPB]
} -cleanup restore_cells -returnCodes error \
    -result {define_cell options_iso: main rail VPB is no primary_power pg_pin}

# stand-in definitions in the order a, b, c, d: an HL_LH shifter, no shifter, an LH shifter and an HL shifter
proc define_shifter_kinds {} {
    set ::soloseed::cell_order {a b c d}
    set ::soloseed::cells {}
    foreach {cell type} {a HL_LH b {} c LH d HL} {
        dict set ::soloseed::cells $cell level_shifter [expr {$type eq "" ? "" : [dict create type $type]}]
    }
}

test shifter-cells {the level shifters of the given types in the order of definition, whatever the order of the types} -setup {
    save_cells
    define_shifter_kinds
} -body {
    list [soloseed::level_shifter_cells {LH HL_LH}] [soloseed::level_shifter_cells {HL_LH LH}] \
        [soloseed::level_shifter_cells HL_LH] [soloseed::level_shifter_cells HL] [soloseed::level_shifter_cells {}]
} -cleanup restore_cells -result {{a c} {a c} a d {}}

test shifter-cells-type {a type outside LH, HL and HL_LH fails} -setup {
    save_cells
    define_shifter_kinds
} -body {
    soloseed::level_shifter_cells {LH LL}
} -cleanup restore_cells -returnCodes error -result {level_shifter_cells: type is LH, HL or HL_LH, not 'LL'}

test shifter-liberty {the writer gives the level-shifter attributes and the input rail in power_down_function} -setup {
    save_cells
    set saved_results $::soloseed::results
} -body {
    define_options_shifter -level_shifter $shifter
    dict set ::soloseed::results options options_iso [dict create arcs {} capacitance {}]
    set text [soloseed::writer::cell_text options options_iso]
    lmap pattern {
        {is_level_shifter : true;} {level_shifter_type : LH;} {input_voltage_range (1.2000000, 2.1000000);}
        {output_voltage_range (1.2000000, 2.1000000);} {std_cell_main_rail : true;} {level_shifter_data_pin : true;}
        {input_signal_level : "VPB";} {power_down_function : "(!VPB+!VPWR+VGND)";}
    } {expr {[string first $pattern $text] >= 0}}
} -cleanup {
    restore_cells
    set ::soloseed::results $saved_results
} -result {1 1 1 1 1 1 1 1}

test shifter-main-rail-once {std_cell_main_rail stands on VPWR alone} -setup {
    save_cells
    set saved_results $::soloseed::results
} -body {
    define_options_shifter -level_shifter $shifter
    dict set ::soloseed::results options options_iso [dict create arcs {} capacitance {}]
    set text [soloseed::writer::cell_text options options_iso]
    list [regexp -all {std_cell_main_rail} $text] [regexp {pg_pin \("VPWR"\) \{[^\}]*std_cell_main_rail} $text]
} -cleanup {
    restore_cells
    set ::soloseed::results $saved_results
} -result {1 1}

# always-on cells and pins
test always-on-cell {a cell always on whole writes the cell attribute and no pin attribute} -setup {
    save_cells
    set saved_results $::soloseed::results
} -body {
    define_options_iso -always_on true
    dict set ::soloseed::results options options_iso [dict create arcs {} capacitance {}]
    set text [soloseed::writer::cell_text options options_iso]
    list [regexp -all -line {^        always_on : true;} $text] [regexp -all -line {^            always_on : true;} $text]
} -cleanup {
    restore_cells
    set ::soloseed::results $saved_results
} -result {1 0}

test always-on-pins {pins that stay on write the pin attribute, in both orders of the list, and the cell none} -setup {
    save_cells
    set saved_results $::soloseed::results
} -body {
    set found {}
    foreach pins {{SLEEP X} {X SLEEP}} {
        define_options_iso -always_on $pins
        dict set ::soloseed::results options options_iso [dict create arcs {} capacitance {}]
        set text [soloseed::writer::cell_text options options_iso]
        set marked {}
        foreach pin {A SLEEP X} {
            regexp "pin \\(\"$pin\"\\) \\{\[^\\}\]*" $text group
            lappend marked [regexp {always_on : true;} $group]
        }
        lappend found [regexp -all -line {^        always_on} $text] $marked
    }
    set found
} -cleanup {
    restore_cells
    set ::soloseed::results $saved_results
} -result {0 {0 1 1} 0 {0 1 1}}

test always-on-unknown-pin {an always-on pin that the cell lacks fails} -setup save_cells -body {
    define_options_iso -always_on {SLEEP Y}
} -cleanup restore_cells -returnCodes error \
    -result {define_cell options_iso: -always_on is true, false or a list of pins, and Y is no pin of the cell}

# latches and their constraints
set latch {state IQ state_n IQ_N data_in A enable SLEEP}

test latch-good {a latch and its constraints are kept apart from the delay arcs} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to A -type setup_falling -index_1 {0.01 0.5} -index_2 {0.01 0.5}
    soloseed::define_arc options_iso -from SLEEP -to SLEEP -type min_pulse_width -index_1 {0.01 0.5}
    list [dict get [soloseed::cell_get options_iso latch] enable] [llength [soloseed::cell_get options_iso arcs]] \
        [lmap constraint [soloseed::cell_get options_iso constraints] {dict get $constraint type}]
} -cleanup restore_cells -result {SLEEP 0 {setup_falling min_pulse_width}}

test latch-missing-key {a latch without its enable fails} -setup save_cells -body {
    define_options_iso -latch [dict remove $latch enable]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: -latch needs enable, a name}

test latch-output-data {a latch whose data_in is an output fails} -setup save_cells -body {
    define_options_iso -latch [dict replace $latch data_in X]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: latch data_in X is no input}

test latch-one-pin {a latch whose data_in is its enable fails} -setup save_cells -body {
    define_options_iso -latch [dict replace $latch data_in SLEEP]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: the latch's data_in and enable are one pin}

test latch-state-pin {a latch state named as a pin fails} -setup save_cells -body {
    define_options_iso -latch [dict replace $latch state X]
} -cleanup restore_cells -returnCodes error -result {define_cell options_iso: latch state X is the name of a pin}

test constraint-no-latch {a constraint on a cell without a latch fails} -setup save_cells -body {
    define_options_iso
    soloseed::define_arc options_iso -from SLEEP -to A -type hold_falling -index_1 {0.01 0.5} -index_2 {0.01 0.5}
} -cleanup restore_cells -returnCodes error \
    -result {define_arc options_iso: a hold_falling constraint is related to the enable of the cell's latch}

test constraint-wrong-pin {a setup on another pin than the latch's data fails} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to SLEEP -type setup_falling -index_1 {0.01 0.5} -index_2 {0.01 0.5}
} -cleanup restore_cells -returnCodes error -result {define_arc options_iso: a setup_falling constraint is on A, not on SLEEP}

test constraint-sense {a constraint with a sense fails} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to A -type setup_falling -sense positive_unate \
        -index_1 {0.01 0.5} -index_2 {0.01 0.5}
} -cleanup restore_cells -returnCodes error -result {define_arc options_iso: a setup_falling constraint takes no -sense and no -when}

test constraint-pulse-columns {a pulse width over two slews fails} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to SLEEP -type min_pulse_width -index_1 {0.01 0.5} -index_2 {0.01 0.5}
} -cleanup restore_cells -returnCodes error -match glob -result {define_arc options_iso: no constraint grid for min_pulse_width *}

test clock-sense {a rising_edge arc must be non_unate} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to X -type rising_edge -sense positive_unate \
        -index_1 {0.01 0.5} -index_2 {0.001 0.01}
} -cleanup restore_cells -returnCodes error \
    -result {define_arc options_iso: -sense of a rising_edge arc is non_unate, not 'positive_unate'}

test clock-from-data {a rising_edge arc from the latch's data fails} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from A -to X -type rising_edge -sense non_unate -when {SLEEP 1} \
        -index_1 {0.01 0.5} -index_2 {0.001 0.01}
} -cleanup restore_cells -returnCodes error \
    -result {define_arc options_iso: a rising_edge arc starts at the enable of the cell's latch}

test clock-good {a rising_edge arc from the enable needs no state for the data} -setup save_cells -body {
    define_options_iso -latch $latch
    soloseed::define_arc options_iso -from SLEEP -to X -type rising_edge -sense non_unate \
        -index_1 {0.01 0.5} -index_2 {0.001 0.01}
} -cleanup restore_cells -result SLEEP-X

test arc-unknown-type {an unknown arc type fails} -setup save_cells -body {
    define_options_iso
    soloseed::define_arc options_iso -from A -to X -type falling_edge -sense non_unate -when {SLEEP 0} \
        -index_1 {0.01 0.5} -index_2 {0.001 0.01}
} -cleanup restore_cells -returnCodes error -match glob -result {define_arc options_iso: -type is combinational, *, not 'falling_edge'}

cleanupTests
