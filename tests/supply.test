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

proc latch_written {enable} {
    dict create pg_pins {} latch [list states {IQ IQ_N} data_in D enable $enable] pins {
        D {direction input function {} power VPWR ground VGND}
        SLEEP_B {direction input function {} power VPWR ground VGND}
        Q {direction output function IQ power VPWR ground VGND}}
}

test latch-held-edges {a closed latch is run once after storing each value, an open one at its operating point} -body {
    set written [latch_written SLEEP_B]
    list [soloseed::supply::edges $written {D 1 SLEEP_B 0}] [soloseed::supply::edges $written {D 1 SLEEP_B 1}]
} -result {{store0 store1} dc}

test latch-stored-levels {a closed latch passes at the rail of the value it stored and fails elsewhere, in both orders} -body {
    set written [latch_written SLEEP_B]
    set rails {VPWR 1.8 VGND 0}
    set vectors {{D 1 SLEEP_B 0}}
    lmap {zero one} {0.0 1.8 1.8 0.0 0.0 0.762 0.762 1.8 0.0 1.74} {
        llength [soloseed::supply::judge_levels $written $rails $vectors \
            [dict create {0 store0} [list fields [list Q $zero]] {0 store1} [list fields [list Q $one]]]]
    }
} -result {0 2 1 1 1}

test latch-stored-shapes {storing opens the latch with the data at the stored value, then closes it and applies the vector} -body {
    set written [latch_written SLEEP_B]
    set rails {VPWR 1.8 VGND 0}
    list [soloseed::supply::shapes $written $rails {D 0 SLEEP_B 0} store1] \
        [soloseed::supply::shapes $written $rails {D 1 SLEEP_B 0} store0]
} -result {{D {0 1.8 2n 1.8 2.1n 0 4n 0} SLEEP_B {0 1.8 1n 1.8 1.1n 0 4n 0}} {D {0 0 2n 0 2.1n 1.8 4n 1.8} SLEEP_B {0 1.8 1n 1.8 1.1n 0 4n 0}}}

test latch-inverted-enable {a latch open while its enable is low stores with the enable at 0} -body {
    set written [latch_written !SLEEP_B]
    list [soloseed::supply::edges $written {D 0 SLEEP_B 1}] [soloseed::supply::latch_pins $written] \
        [dict get [soloseed::supply::shapes $written {VPWR 1.8 VGND 0} {D 0 SLEEP_B 1} store1] SLEEP_B]
} -result {{store0 store1} {SLEEP_B 0 D 1} {0 0 1n 0 1.1n 1.8 4n 1.8}}

test latch-garbled-enable {an enable of two pins or of no input fails} -body {
    list [catch {soloseed::supply::latch_pins [latch_written {SLEEP_B & D}]} first] $first \
        [catch {soloseed::supply::latch_pins [latch_written G]} second] $second
} -result {1 {latch enable 'SLEEP_B & D' is not one input pin} 1 {latch enable 'G' is not one input pin}}

test latch-missing-store {a stored run without its level fails} -body {
    soloseed::supply::judge_levels [latch_written SLEEP_B] {VPWR 1.8 VGND 0} {{D 1 SLEEP_B 0}} \
        [dict create {0 store0} {fields {Q 0.0}} {0 store1} {fields {}}]
} -returnCodes error -result {vector 0 (store1): no level of output Q}

# the netlist extracted from the latch's layout settles at 0.762 V at an operating point with its enable closed
test supply-latch-extracted {the isolation latch from its layout holds both values at the rails} -body {
    setup_supply
    soloseed::set_netlist_source extracted -build $build
    namespace eval ::flow {
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
    soloseed::set_netlist_source schematic
    soloseed::check_supply [file join $cases supply_isolatch.lib] -kit_library $kit_library -jobs 2 -build $build
} -result 1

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

proc planted_kapwr {from to} {
    set text [soloseed::read_text [file join $::cases supply_isobufsrckapwr.lib]]
    if {[string first $from $text] < 0} {
        error "the case has no '$from'"
    }
    set path [file join $::build planted_kapwr.lib]
    soloseed::write_text $path [string map [list $from $to] $text]
    return $path
}

# the differences from the kit's cell alone, with no simulation
proc kit_faults_of {path cell} {
    set written [dict get [soloseed::supply::library_cells $path] $cell]
    soloseed::supply::kit_faults $cell $written [soloseed::read_text $::kit_library] $::kit_library
}

set kapwr sky130_fd_sc_hd__lpflow_isobufsrckapwr_16

test supply-kapwr-clean {the KAPWR isolation buffer with SLEEP and X always on agrees with the kit and with simulation} -body {
    setup_supply
    soloseed::check_supply [file join $cases supply_isobufsrckapwr.lib] -kit_library $kit_library -jobs 1 -build $build
} -result 1

test supply-kapwr-pin-not-always-on {SLEEP without always_on fails against the kit} -body {
    kit_faults_of [planted_kapwr {            always_on : true;
            isolation_cell_enable_pin} {            isolation_cell_enable_pin}] $kapwr
} -result {{sky130_fd_sc_hd__lpflow_isobufsrckapwr_16: pin SLEEP has always_on 'false', the kit has 'true'}}

test supply-kapwr-cell-always-on {the whole cell written always_on, where the kit marks two pins, fails} -body {
    kit_faults_of [planted_kapwr {        is_isolation_cell : true;} {        is_isolation_cell : true;
        always_on : true;}] $kapwr
} -result {{sky130_fd_sc_hd__lpflow_isobufsrckapwr_16: always_on is true, the kit has false}}

test supply-kapwr-a-on-kapwr {A related to KAPWR instead of VPWR fails against the kit} -body {
    kit_faults_of [planted_kapwr {            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin} {            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin}] $kapwr
} -result {{sky130_fd_sc_hd__lpflow_isobufsrckapwr_16: pin A has related_power_pin 'KAPWR', the kit has 'VPWR'}}

test supply-clkbuf-not-always-on {the always-on clock buffer written without always_on fails against the kit} -body {
    kit_faults_of [planted {        always_on : true;
} {}] sky130_fd_sc_hd__lpflow_clkbufkapwr_2
} -result {{sky130_fd_sc_hd__lpflow_clkbufkapwr_2: always_on is false, the kit has true}}

test supply-always-on-garbled {an always_on that is no Liberty boolean fails} -body {
    kit_faults_of [planted_kapwr {            always_on : true;
            isolation_cell_enable_pin} {            always_on : maybe;
            isolation_cell_enable_pin}] $kapwr
} -returnCodes error -result {'maybe' is no Liberty boolean}

# a cell without outputs: currents in A, each power pin's as the supply's branch current, which is negative
# while the pin feeds the cell
proc bleeder_written {} {
    dict create latch {} always_on false \
        pg_pins {VPWR {pg_type primary_power} VGND {pg_type primary_ground} VPB {pg_type nwell} VNB {pg_type pwell}} \
        pins {SHORT {direction input function {} power VPWR ground VGND always_on true}}
}

proc bleeder_found {low high} {
    dict create {0 dc} [list fields [dict merge {i_VPB 0 i_VNB 0} $low]] {1 dc} [list fields [dict merge {i_VPB 0 i_VNB 0} $high]]
}

test currents-bleed {the current flows through VPWR and VGND while SHORT is high and stays under the floor while it is low} -body {
    soloseed::supply::judge_currents [bleeder_written] {} {{SHORT 0} {SHORT 1}} \
        [bleeder_found {i_VPWR -2.5e-11 i_VGND 2.5e-11} {i_VPWR -5.26e-5 i_VGND 5.26e-5}]
} -result {}

test currents-floor {a current just past the floor counts as flowing, just under it does not, on either pin and in both states} -body {
    set written [bleeder_written]
    list [soloseed::supply::judge_currents $written {} {{SHORT 0} {SHORT 1}} \
            [bleeder_found {i_VPWR -0.99e-6 i_VGND 0.99e-6} {i_VPWR -1.01e-6 i_VGND 1.01e-6}]] \
        [soloseed::supply::judge_currents $written {} {{SHORT 0} {SHORT 1}} \
            [bleeder_found {i_VPWR -1.01e-6 i_VGND 0.5e-6} {i_VPWR -5e-5 i_VGND 0.99e-6}]]
} -result {{} {{VPWR carries 1.01e-06 A with SHORT=0, where no input related to it is high} {VGND carries 9.9e-07 A with SHORT=1, where the current of its high inputs flows}}}

test currents-wrong-sense {a current that flows into VPWR while SHORT is high is no bleed} -body {
    soloseed::supply::judge_currents [bleeder_written] {} {{SHORT 0} {SHORT 1}} \
        [bleeder_found {i_VPWR 0 i_VGND 0} {i_VPWR 5.26e-5 i_VGND -5.26e-5}]
} -result {{VPWR carries -5.26e-05 A with SHORT=1, where the current of its high inputs flows} {VGND carries -5.26e-05 A with SHORT=1, where the current of its high inputs flows}}

test currents-no-input {a cell with no signal pin draws nothing above the floor from any power pin} -body {
    set written [dict create latch {} always_on false pins {} \
        pg_pins {KAPWR {pg_type backup_power} VPWR {pg_type primary_power} VGND {pg_type primary_ground} VPB {pg_type nwell}}]
    list [soloseed::supply::judge_currents $written {} {{}} [dict create {0 dc} {fields {i_KAPWR 8.7e-19 i_VPWR 0 i_VGND -8.7e-19 i_VPB 0}}]] \
        [soloseed::supply::judge_currents $written {} {{}} [dict create {0 dc} {fields {i_KAPWR -2e-6 i_VPWR 0 i_VGND 2e-6 i_VPB 0}}]]
} -result {{} {{KAPWR carries 2e-06 A with no input, where no input related to it is high} {VGND carries 2e-06 A with no input, where no input related to it is high}}}

test currents-missing {a vector without a pin's current fails} -body {
    soloseed::supply::judge_currents [bleeder_written] {} {{SHORT 0} {SHORT 1}} \
        [bleeder_found {i_VPWR -2.5e-11} {i_VPWR -5.26e-5 i_VGND 5.26e-5}]
} -returnCodes error -result {vector 0: no current of VGND}

test currents-garbled {a current that is not a number fails} -body {
    soloseed::supply::judge_currents [bleeder_written] {} {{SHORT 0} {SHORT 1}} \
        [bleeder_found {i_VPWR -2.5e-11 i_VGND 2.5e-11} {i_VPWR 5.26e-5x i_VGND 5.26e-5}]
} -returnCodes error -result {vector 1: no current of VPWR}

# the kit's bleeder and decap from the whole tt library's written groups, simulated
test supply-bleeder-decap {the kit's bleeder draws from VPWR only with SHORT high, and the decap draws nothing} -body {
    setup_supply
    set path [file join $cases supply_bleeder_decap.lib]
    soloseed::check_supply $path -kit_library $kit_library -jobs 2 -build $build
} -match glob -result 2 -output {*supply currents of sky130_fd_sc_hd__lpflow_bleeder_1 simulated with VGND 0.00 V, VNB 0.00 V, VPB 1.80 V, VPWR 1.80 V: SHORT=0: VPWR *e-1* A; SHORT=1: VPWR 5.*e-05 A*}

test supply-missing {a missing library fails} -body {
    setup_supply
    catch {soloseed::check_supply [file join $build absent.lib] -kit_library $kit_library -build $build} message
    set message
} -match glob -result {cannot read *absent.lib}

cleanupTests
