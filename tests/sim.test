package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory sim_build[pid]]

proc setup_corner {rails} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::results {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_refinement -offset_share 0.1 -offset_run test
    soloseed::set_corner test_corner -process tt -temp 25 -rails $rails
}

source [file join $root tests rc_hand.tcl]
source [file join $cases power_standin.tcl]

proc define_rc {name} {
    soloseed::define_cell $name -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc $name -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

# input on a 1.2 V rail, output on 1.8 V, each measured at its own 50% and 20 to 80%
test rc-delay-and-transition {rc stage against the hand values in both edge directions} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc rc_stage
    soloseed::run_char -jobs 2 -build $build
    set arc [lindex [dict get [soloseed::result_get test_corner rc_stage] arcs] 0]
    set tau 100e-12
    set ramp [expr {0.01e-9 / 0.6}]
    set delay [expr {([rc_crossing $tau $ramp 0.5] - $ramp / 2) / 1e-9}]
    set transition [expr {([rc_crossing $tau $ramp 0.8] - [rc_crossing $tau $ramp 0.2]) / 1e-9}]
    set errors {}
    foreach figure {cell_rise cell_fall} {
        lappend errors [expr {abs([lindex [dict get $arc tables $figure] 0 0] / $delay - 1) < 0.01}]
    }
    foreach figure {rise_transition fall_transition} {
        lappend errors [expr {abs([lindex [dict get $arc tables $figure] 0 0] / $transition - 1) < 0.01}]
    }
    list $errors [format %.4f $delay] [format %.4f $transition]
} -result {{1 1 1 1} 0.0694 0.1386}

test rc-capacitance {charge over the swing of the pin's own rail gives the series capacitor} -body {
    lassign [dict get [soloseed::result_get test_corner rc_stage] capacitance A] rise fall
    list [expr {abs($rise / 0.010 - 1) < 0.01}] [expr {abs($fall / 0.010 - 1) < 0.01}]
} -result {1 1}

test failing-point {a point whose measure fails stops run_char, names the point and leaves the pending list alone} -body {
    set pending [file join $root signoff pending]
    set before [soloseed::sha256_file $pending]
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc rc_slow
    set code [catch {soloseed::run_char -jobs 1 -build $build} message]
    set rows [split [string trim [soloseed::read_text [file join $build char test_corner failures.tsv]]] \n]
    list $code [string match *failure* $message] [llength $rows] \
        [string match "rc_slow\t1\tpoint 2 (A-X, slew 0.01, load 0.001)\tError:*" [lindex $rows 1]] \
        [expr {[soloseed::sha256_file $pending] eq $before}] \
        [catch {soloseed::result_get test_corner rc_slow}]
} -result {1 1 2 1 1 1}

proc define_isolation {name} {
    soloseed::define_cell $name -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
        -pins {{A input VPWR VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} -functions {X "(A) | (SLEEP)"} \
        -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 1}
    soloseed::define_arc $name -from A -to X -sense positive_unate -when {SLEEP 0} -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

test clamp-held {an isolation output held at 1 for both data values passes} -body {
    setup_corner {VPWR 1.8 VGND 0}
    define_isolation iso_good
    soloseed::run_char -jobs 2 -build $build
    dict get [soloseed::result_get test_corner iso_good] clamp value
} -result 1

# the leaky cell clamps at 85% of the rail, just past the 10% allowed
test clamp-leaky {an output clamped 15% short of its rail fails the clamp check} -body {
    setup_corner {VPWR 1.8 VGND 0}
    define_isolation iso_leaky
    set code [catch {soloseed::run_char -jobs 2 -build $build} message]
    set rows [split [string trim [soloseed::read_text [file join $build char test_corner failures.tsv]]] \n]
    list $code [string match "*not clamped to 1*" [lindex $rows 1]]
} -result {1 1}

# data on VPWR and the output and enable on KAPWR, as in the KAPWR isolation buffer
proc define_kapwr_isolation {name} {
    soloseed::define_cell $name -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{KAPWR backup_power} {VPWR primary_power} {VGND primary_ground}} \
        -pins {{A input VPWR VGND} {SLEEP input KAPWR VGND} {X output KAPWR VGND}} -functions {X "(A&!SLEEP)"} \
        -isolation {enable SLEEP enable_state 1 condition SLEEP data A output X clamp 0} -always_on {SLEEP X}
    soloseed::define_arc $name -from A -to X -sense positive_unate -when {SLEEP 0} -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

test clamp-off-rail-point {an output on another rail than its data gets a second clamp point with the data's rail off} -body {
    setup_standin $build {KAPWR 1.8 VPWR 1.8 VGND 0}
    define_kapwr_isolation iso_kapwr_good
    define_isolation iso_good
    set ::soloseed::build $build
    soloseed::cache::set_folder [file join $build cache]
    set plan [soloseed::arc_plan iso_kapwr_good 1 [dict get [soloseed::char_state iso_kapwr_good] iso_kapwr_good arcs]]
    set offs [lmap point [dict get $plan points] {expr {[dict exists $point off] ? [dict get $point off] : [continue]}}]
    set deck [soloseed::deck_text iso_kapwr_good 1 [dict get $plan points]]
    list $offs [soloseed::clamp_off_rail iso_good] [regexp -all {alter vrail_VPWR = 0\n} $deck] \
        [regexp -all {alter vrail_VPWR = 1.8\n} $deck]
} -result {VPWR {} 1 1}

test clamp-off-rail-held {a clamp that holds with its data's rail off passes both clamp points} -body {
    setup_standin $build {KAPWR 1.8 VPWR 1.8 VGND 0}
    define_kapwr_isolation iso_kapwr_good
    soloseed::run_char -jobs 2 -build $build
    set result [soloseed::result_get test_corner iso_kapwr_good]
    list [dict get $result clamp value] [dict get $result clamp_off value]
} -result {0 0}

# the broken stand-in clamps through its data's rail, so it lets A through once VPWR is off
test clamp-off-rail-lost {a clamp that needs the data's rail fails at the point with that rail off} -body {
    setup_standin $build {KAPWR 1.8 VPWR 1.8 VGND 0}
    define_kapwr_isolation iso_kapwr_broken
    set code [catch {soloseed::run_char -jobs 2 -build $build} message]
    set rows [split [string trim [soloseed::read_text [file join $build char test_corner failures.tsv]]] \n]
    list $code [llength $rows] [string match "*(clamp with VPWR off, *not clamped to 0*" [lindex $rows 1]]
} -result {1 2 1}

cleanupTests
