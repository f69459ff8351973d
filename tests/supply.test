package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory supply_build[pid]]
set kit_library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

proc setup_supply {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_corner tt_025C_1v80 -process tt -temp 25 -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
}

proc planted {from to} {
    set text [soloseed::read_text [file join $::cases supply_clkbufkapwr.lib]]
    set path [file join $::build planted.lib]
    soloseed::write_text $path [string map [list $from $to] $text]
    return $path
}

test function-or {a Liberty function evaluates over every vector} -body {
    lmap values {{A 0 SLEEP 0} {A 1 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 1}} {
        soloseed::supply::evaluate "(A) | (SLEEP)" $values
    }
} -result {0 1 1 1}

test function-operators {and, xor and negation in both orders of the operands} -body {
    list [soloseed::supply::evaluate "A & !B" {A 1 B 0}] [soloseed::supply::evaluate "!B & A" {A 1 B 0}] \
        [soloseed::supply::evaluate "A ^ B" {A 1 B 1}] [soloseed::supply::evaluate "A * B + !A" {A 0 B 0}]
} -result {1 1 0 1}

test function-garbled {an unknown name or a broken expression fails} -body {
    list [catch {soloseed::supply::evaluate "A | C" {A 0}}] [catch {soloseed::supply::evaluate "A |" {A 0}}] \
        [catch {soloseed::supply::evaluate "A'" {A 0}}]
} -result {1 1 1}

test rails-distinct {every power pin gets its own voltage, nwells the top one} -body {
    set written [dict get [soloseed::supply::library_cells [file join $cases supply_clkbufkapwr.lib]] \
        sky130_fd_sc_hd__lpflow_clkbufkapwr_2]
    set rails [soloseed::supply::test_rails $written]
    list [dict get $rails KAPWR] [format %.2f [dict get $rails VPWR]] [dict get $rails VPB] [dict get $rails VGND]
} -result {1.8 1.65 1.8 0}

test levels-judged {an output level at the other power rail is reported, in both orders} -body {
    set written [dict create pg_pins {} pins {
        A {direction input function {} power KAPWR ground VGND}
        X {direction output function A power KAPWR ground VGND}}]
    set rails {KAPWR 1.8 VPWR 1.65 VGND 0}
    set vectors {{A 0} {A 1}}
    set good [dict create {0 dc} {fields {X 0.0}} {1 dc} {fields {X 1.8}}]
    set bad [dict create {0 dc} {fields {X 0.0}} {1 dc} {fields {X 1.65}}]
    set swapped [dict create {0 dc} {fields {X 1.65}} {1 dc} {fields {X 1.8}}]
    list [llength [soloseed::supply::judge_levels $written $rails $vectors $good]] \
        [llength [soloseed::supply::judge_levels $written $rails $vectors $bad]] \
        [llength [soloseed::supply::judge_levels $written $rails $vectors $swapped]]
} -result {0 1 1}

test latch-state {an open latch follows its data, a closed one holds, in both orders of the data} -body {
    set written [dict create latch {states {IQ IQ_N} data_in D enable SLEEP_B}]
    lmap values {{D 0 SLEEP_B 1} {D 1 SLEEP_B 1} {D 0 SLEEP_B 0} {D 1 SLEEP_B 0}} {
        list [soloseed::supply::output_state $written IQ $values] [soloseed::supply::output_state $written IQ_N $values]
    }
} -result {{0 1} {1 0} {held held} {held held}}

test latch-held-levels {a closed latch passes at either rail and fails between them} -body {
    set written [dict create pg_pins {} latch {states {IQ IQ_N} data_in D enable SLEEP_B} pins {
        D {direction input function {} power VPWR ground VGND}
        SLEEP_B {direction input function {} power VPWR ground VGND}
        Q {direction output function IQ power VPWR ground VGND}}]
    set rails {VPWR 1.8 VGND 0}
    set vectors {{D 1 SLEEP_B 0}}
    lmap level {0.0 1.8 0.9 1.74} {
        llength [soloseed::supply::judge_levels $written $rails $vectors [dict create {0 dc} [list fields [list Q $level]]]]
    }
} -result {0 0 1 1}

test supply-clean {the hand-written clkbufkapwr case agrees with the kit and with simulation} -body {
    setup_supply
    soloseed::check_supply [file join $cases supply_clkbufkapwr.lib] -kit_library $kit_library -jobs 1 -build $build
} -result 1

test supply-wrong-related-power {X related to VPWR instead of KAPWR fails on the kit and on the simulated level} -body {
    setup_supply
    set path [planted {related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function} {related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function}]
    set code [catch {soloseed::check_supply $path -kit_library $kit_library -jobs 1 -build $build} message]
    list $code $message
} -match glob -result {1 {check_supply: 2 fault(s) in *}}

test supply-wrong-pg-type {KAPWR written as primary_power fails against the kit} -body {
    setup_supply
    set path [planted {pg_type : backup_power;} {pg_type : primary_power;}]
    catch {soloseed::check_supply $path -kit_library $kit_library -jobs 1 -build $build} message
    set message
} -match glob -result {check_supply: * fault(s) in *}

test supply-missing {a missing library fails} -body {
    setup_supply
    catch {soloseed::check_supply [file join $build absent.lib] -kit_library $kit_library -build $build} message
    set message
} -match glob -result {cannot read *absent.lib}

cleanupTests
