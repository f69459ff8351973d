package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory bleeder_build[pid]]]
source [file join $cases power_standin.tcl]

# each check is {name value hand share}, and those further than share from their hand value are returned
proc misses {checks} {
    set found {}
    foreach check $checks {
        lassign $check name value hand share
        if {abs($value - $hand) > $share * abs($hand)} {
            lappend found [list $name $value $hand]
        }
    }
    return $found
}

# the stand-in bleeder on the kit's grid of the bleeder's SHORT energy, characterised and written once
proc bleeder_library {} {
    setup_standin $::build {VPWR 1.8 VGND 0}
    soloseed::define_cell power_bleeder -netlist [file join $::cases power_bleeder.spice] -area 1 -footprint power_bleeder \
        -kit_cell sky130_fd_sc_hd__lpflow_bleeder_1 -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
        -pins {{SHORT input VPWR VGND}}
    set path [file join $::build bleeder.lib]
    if {![file exists $path]} {
        soloseed::run_char -jobs 2 -build $::build
        soloseed::write_liberty $path
    }
    dict get [soloseed::liberty::read_library $path] cells power_bleeder
}

proc short_table {cell figure} {
    set groups [dict get $cell pins SHORT internal_power]
    if {[llength $groups] != 1} {
        error "SHORT has [llength $groups] internal_power groups"
    }
    dict get [lindex $groups 0] tables $figure
}

test input-index-kit {a cell without arcs takes its input's transitions from the kit's energy table of the pin} -body {
    bleeder_library
    soloseed::power::input_index power_bleeder SHORT
} -result {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}

test input-index-none {a cell without arcs whose kit cell has no energy table of the pin fails} -body {
    setup_standin $::build {VPWR 1.8 VGND 0}
    soloseed::define_cell power_bleeder -netlist [file join $::cases power_bleeder.spice] -area 1 -footprint power_bleeder \
        -kit_cell sky130_fd_sc_hd__lpflow_decapkapwr_3 -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
        -pins {{SHORT input VPWR VGND}}
    soloseed::power::input_index power_bleeder SHORT
} -returnCodes error -result {power_bleeder: input SHORT starts no arc, and kit cell sky130_fd_sc_hd__lpflow_decapkapwr_3 has no energy table of SHORT with two or more transitions}

test no-arcs-with-output {a cell with an output and no arc fails before any simulation} -body {
    define_stage $::build
    set ::soloseed::cells [dict set ::soloseed::cells power_stage arcs {}]
    soloseed::run_char -jobs 1 -build $::build
} -returnCodes error -result {run_char: cell power_stage has outputs and no arcs}

# By hand: a rising ramp of full time T crosses 0.6 V at T/3 and 1.5 V at 5T/6, so the current flows at its
# mean, 25 uA, for T/2 and then at 50 uA; the charge to the window's end is 50 uA over the window less 7T/12,
# and the leakage term takes 50 uA from the crossing at T/2, which leaves 50 uA over -T/12. A falling ramp
# holds 50 uA for T/6 and 25 uA for T/2, 50 uA over 5T/12 in all against the T/2 before the crossing, so
# it leaves the same. At 0.1224740 ns T is 0.2041 ns, and at 1.8 V each edge is -1.53 fJ.
test standin-energy {SHORT's rise_power and fall_power on VPWR at one slew equal the hand value, whatever the window} -body {
    set cell [bleeder_library]
    set slew 0.1224740
    set hand [expr {-$slew * 1e-9 / 0.6 / 12 * 50e-6 * 1.8 / 1e-12}]
    set checks {}
    foreach figure {rise_power fall_power} {
        set table [short_table $cell $figure]
        set column [lsearch -real -exact [dict get $table index_1] $slew]
        lappend checks [list $figure [lindex [dict get $table values] $column] $hand 0.03]
    }
    list [dict get [lindex [dict get $cell pins SHORT internal_power] 0] related_pg_pin] [misses $checks]
} -result {VPWR {}}

# 50 uA at 1.8 V with SHORT high and 1.8 V over 1 G in both states, in nW
test standin-leakage {the state with SHORT high carries the bleed current, the other the leak alone} -body {
    set cell [bleeder_library]
    set hand [dict create SHORT [expr {(50e-6 * 1.8 + 1.8 * 1.8 / 1e9) / 1e-9}] !SHORT [expr {1.8 * 1.8 / 1e9 / 1e-9}]]
    set checks {}
    foreach group [dict get $cell leakage] {
        lappend checks [list [dict get $group when] [dict get $group value] [dict get $hand [dict get $group when]] 1e-4]
    }
    list [lsort [lmap group [dict get $cell leakage] {dict get $group when}]] [misses $checks]
} -result {{!SHORT SHORT} {}}

# 2 fF, in pF
test standin-capacitance {SHORT's capacitance is its 2 fF, from the charge of its fastest input point} -body {
    set cell [bleeder_library]
    set facts [dict get $cell pins SHORT]
    misses [list [list rise [dict get $facts rise_capacitance] 0.002 0.01] [list fall [dict get $facts fall_capacitance] 0.002 0.01]]
} -result {}

test standin-no-output {the cell is written with its input alone, no timing and no when} -body {
    bleeder_library
    set text [soloseed::read_text [file join $::build bleeder.lib]]
    list [regexp -all {\spin \("} $text] [regexp -all {timing \(} $text] [regexp -all {when : ""} $text]
} -result {1 0 0}

# the energy of the stand-in's middle input point at the characterisation's window and at twice it, each
# split and as the plain charge less the starting current, with the leakage of each state held
proc window_energies {cell leakage factor} {
    set ::soloseed::power_check::window_factor $factor
    set state [lindex [soloseed::power::input_states $cell] 0]
    set index [soloseed::power::input_index $cell [dict get $state pin]]
    set point [dict create id 0 kind input input 0 row 3 slew [lindex $index 3] load 0]
    set folder [file join $::build window $cell $factor]
    soloseed::session::prepare $folder [soloseed::power_check::deck $cell [list $point]]
    set outcomes [soloseed::session::run_all [list [list window $folder]] 1]
    set run [dict get $outcomes window]
    set expected [soloseed::power_check::expected $cell [list $point]]
    set outcome [soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        error "window $factor: [dict get $outcome reason]"
    }
    set found [soloseed::check_markers [dict get $outcome markers] $expected]
    set edges [dict create a [dict get $found {0 a} fields] b [dict get $found {0 b} fields]]
    set ::soloseed::power_check::window_factor 2.0
    dict create split [soloseed::power::input_energy $cell $point $edges $leakage] \
        plain [dict create rise [soloseed::power::edge_energy $cell [dict get $edges a]] \
            fall [soloseed::power::edge_energy $cell [dict get $edges b]]]
}

proc pin_energy {energies kind edge} {
    dict get $energies $kind $edge VPWR
}

test standin-window {the split energy is the same at W and 2W, and the plain one is not} -body {
    set cell [bleeder_library]
    set leakage [soloseed::power_check::leakage_list [dict get $cell leakage]]
    set once [window_energies power_bleeder $leakage 1.0]
    set twice [window_energies power_bleeder $leakage 2.0]
    set found {}
    foreach edge {rise fall} {
        set split [expr {abs([pin_energy $twice split $edge] / [pin_energy $once split $edge] - 1)}]
        set plain [expr {abs([pin_energy $twice plain $edge] / [pin_energy $once plain $edge] - 1)}]
        lappend found [expr {$split <= 0.02}] [expr {$plain > 0.5}]
    }
    set found
} -result {1 1 1 1}

test mc-no-arcs {mismatch lanes refuse a cell without a timing arc} -body {
    bleeder_library
    soloseed::run_char -jobs 1 -build $::build
    soloseed::run_mc -cells power_bleeder -samples 2 -build $::build
} -match glob -returnCodes error -result {run_mc: power_bleeder has no timing arc, so no figure of it has a sigma} -output *

# the kit's bleeder at tt_025C_1v80: five series NMOS draw about 52.6 uA from VPWR with SHORT high
proc kit_bleeder {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::results {}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root flows corners tt_025C_1v80.tcl]
    }
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_refinement -offset_share 0.1 -offset_run test
    set cell sky130_fd_sc_hd__lpflow_bleeder_1
    set path [file join $::build kit_bleeder.lib]
    if {![file exists $path]} {
        soloseed::run_char -cells [list $cell] -jobs 1 -build [file join $::build kit]
        soloseed::write_liberty $path -cells [list $cell]
    }
    dict get [soloseed::liberty::read_library $path] cells $cell
}

# F2 of the family's review: with SHORT high the window's charge grows with the window, so the split is what
# holds the energy
test kit-window {the kit bleeder's SHORT energy at W and 2W agrees within 2% on each edge, and the plain one does not} -body {
    set cell [kit_bleeder]
    set leakage [soloseed::power_check::leakage_list [dict get $cell leakage]]
    set once [window_energies sky130_fd_sc_hd__lpflow_bleeder_1 $leakage 1.0]
    set twice [window_energies sky130_fd_sc_hd__lpflow_bleeder_1 $leakage 2.0]
    set found {}
    foreach edge {rise fall} {
        set split [expr {abs([pin_energy $twice split $edge] / [pin_energy $once split $edge] - 1)}]
        set plain [expr {abs([pin_energy $twice plain $edge] / [pin_energy $once plain $edge] - 1)}]
        lappend found [expr {$split <= 0.02}] [expr {$plain > 0.5}]
    }
    set found
} -result {1 1 1 1}

# the bleed current by a second simulation: the state's operating point in check_power's own deck against the
# one that characterisation wrote
test kit-bleed {the state with SHORT high draws within 10% of its written power in check_power's own deck} -body {
    set cell [kit_bleeder]
    set written {}
    foreach group [dict get $cell leakage] {
        dict set written [dict get $group when] [dict get $group value]
    }
    set rows [soloseed::check_power [file join $::build kit_bleeder.lib] -jobs 1 -build [file join $::build kit] -sta false]
    set held [lmap row $rows {expr {[dict get $row item] eq "leakage SHORT" ? [dict get $row simulated] : [continue]}}]
    list [llength $held] [expr {abs([lindex $held 0] / [dict get $written SHORT] - 1) <= 0.1}] \
        [expr {[dict get $written SHORT] > 1e4 * [dict get $written !SHORT]}]
} -match glob -result {1 1 1} -output *

cleanupTests
