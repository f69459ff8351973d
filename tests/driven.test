package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory driven_build[pid]]
source [file join $root tests rc_hand.tcl]

proc case {name} {
    file join $::cases $name
}

proc near {a b share} {
    expr {abs($a - $b) <= $share * abs($b)}
}

# a 2 by 2 table at shares u of the slew and w of the load between its corners
proc corner_blend {first_first first_second second_first second_second u w} {
    expr {$first_first * (1 - $u) * (1 - $w) + $first_second * (1 - $u) * $w + $second_first * $u * (1 - $w)
        + $second_second * $u * $w}
}

proc setup_corner {rails} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::driven::paths {}
    set ::soloseed::driven::path_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_corner test_corner -process tt -temp 25 -rails $rails
}

# the rc stage declared as a level shifter from VIN to VOUT
proc define_shifter {} {
    soloseed::define_cell rc_stage -netlist [case rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A} \
        -level_shifter {type LH data A input_voltage_range {1.2 1.8} output_voltage_range {1.2 1.8} main_rail VOUT
            source "a test stand-in"}
    soloseed::define_arc rc_stage -from A -to X -sense positive_unate -index_1 {0.01 0.1} -index_2 {0.001 0.01}
}

proc define_standin {name args} {
    soloseed::define_driven_path $name -cell rc_stage -driver follower -sense positive_unate -receiver receiver_2f \
        -fanout 4 -slew 0.01 -netlist [case driven_gates.spice] {*}$args
}

# definitions
test define-class {a cell whose input rail is not below its output rail lies outside the class of the bound} -body {
    setup_corner {VIN 1.8 VOUT 1.8 VGND 0}
    define_shifter
    list [catch {define_standin equal} message] $message
} -result {1 {define_driven_path equal: A of rc_stage swings to 1.8 V, not below its output's 1.8 V, so the path is not of the class that its bound covers}}

test define-options {a wrong sense, fanout or slew, a cell that is no level shifter and an unknown gate fail} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_shifter
    soloseed::define_cell rc_slow -netlist [case rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    list [catch {define_standin a -sense positive}] [catch {define_standin b -fanout 0}] \
        [catch {define_standin c -fanout four}] [catch {define_standin d -slew 0}] [catch {define_standin e -slew x}] \
        [catch {define_standin f -cell rc_slow}] [catch {define_standin g -driver nothing}] [define_standin h]
} -result {1 1 1 1 1 1 1 h}

test define-gates {a gate with a second input or without its wells is refused} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_shifter
    list [catch {define_standin a -driver two_inputs} first] $first [catch {define_standin b -receiver no_well} second] $second
} -result {1 {define_driven_path a: two_inputs has ports B, Y besides A and its rails, where one output is needed} 1 {define_driven_path b: no_well has no port VPB}}

# the deck and its reduction against the hand values: the follower hands the port's ramp to A, four
# receivers of 2 fF load X, and the rc stage's output follows its node of 10 kohm and 10 fF
test deck-hand {the stand-in path gives the ramp's slew, 8 fF of load, no gate delay and the rc delay, both edges} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_shifter
    set path [soloseed::driven::get [define_standin hand]]
    set library [case driven_rc.lib]
    set written [soloseed::paths::read_libraries [list $library]]
    set folder [file join $build hand]
    soloseed::session::prepare [file join $folder spice] [soloseed::driven::deck_text $path $written]
    set outcomes [soloseed::session::run_all [list [list hand [file join $folder spice]]] 1]
    set rows [soloseed::driven::path_rows $path [list $library] $written [dict get $outcomes hand] $folder]
    set tau 100e-12
    set ramp [expr {0.01e-9 / 0.6}]
    set delay [expr {([rc_crossing $tau $ramp 0.5] - $ramp / 2) / 1e-9}]
    # cell_rise and cell_fall of driven_rc.lib, read by hand at the measured slew and load
    set tables {rise {0.07 0.13 0.19 0.31} fall {0.05 0.11 0.23 0.37}}
    lmap row $rows {
        set by_hand [corner_blend {*}[dict get $tables [dict get $row edge]] \
            [expr {([dict get $row slew] - 0.01) / 0.09}] [expr {([dict get $row load] - 0.001) / 0.009}]]
        list [dict get $row edge] [near [dict get $row slew] 0.01 0.01] [near [dict get $row load] 0.008 0.01] \
            [expr {abs([dict get $row driver]) < 1e-4}] [near [dict get $row spice] $delay 0.01] \
            [near [dict get $row sta] $by_hand 1e-4] \
            [near [dict get $row error] [expr {([dict get $row timed] - [dict get $row spice]) / [dict get $row spice]}] 1e-9]
    }
} -result {{rise 1 1 1 1 1 1} {fall 1 1 1 1 1 1}}

# reduction of logged edges
set good_log "SOLOSEED_LOADED
SOLOSEED_BEGIN point=0
SOLOSEED_DRIVEN point=0 edge=rise driver=1.4e-10 path=4.5e-10 slew=1.9e-10 charge=7.2e-15 level_start=0 level_end=1.8 input_end=1.2
SOLOSEED_BEGIN point=1
SOLOSEED_DRIVEN point=1 edge=fall driver=4.5e-11 path=3.9e-10 slew=3.9e-11 charge=-7.4e-15 level_start=1.8 level_end=0 input_end=0
SOLOSEED_END points=2"

proc logged {log} {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_shifter
    soloseed::driven::measured_edges [soloseed::driven::get [define_standin logged]] [dict create exit 0 log $log]
}

test markers-good {a complete log gives both edges in library units, the load as charge over the output swing} -body {
    lmap edge [logged $good_log] {
        list [dict get $edge edge] [dict get $edge out_edge] [format %.4f [dict get $edge driver]] [format %.4f [dict get $edge spice]] \
            [format %.4f [dict get $edge slew]] [format %.6f [dict get $edge load]]
    }
} -result {{rise rise 0.1400 0.4500 0.1900 0.004000} {fall fall 0.0450 0.3900 0.0390 0.004111}}

test markers-bad {a missing marker, a garbled field, an Error line and a missing end fail} -body {
    lmap log [list [string map {"SOLOSEED_DRIVEN point=1" "SOLOSEED_PATH point=1"} $good_log] \
            [string map {slew=1.9e-10 slew=failed} $good_log] \
            [string map {"SOLOSEED_END" "Error: measure  path  trig(TARG) : out of interval\nSOLOSEED_END"} $good_log] \
            [string map {"SOLOSEED_END points=2" ""} $good_log] [string map {" charge=7.2e-15" ""} $good_log]] {
        catch {logged $log}
    }
} -result {1 1 1 1 1}

# the output settles within 10% of its swing (0.18 V) and the input ends at its rail
test settle-limits {an output just past 10% of its swing from its rail fails, and one just inside passes, at both ends} -body {
    list [catch {logged [string map {level_start=0 level_start=0.181} $good_log]}] \
        [catch {logged [string map {level_start=0 level_start=0.179} $good_log]}] \
        [catch {logged [string map {level_end=1.8 level_end=1.619} $good_log]}] \
        [catch {logged [string map {level_end=1.8 level_end=1.621} $good_log]}] \
        [catch {logged [string map {input_end=1.2 input_end=1.079} $good_log]}] \
        [catch {logged [string map {input_end=1.2 input_end=1.081} $good_log]}]
} -result {1 0 1 0 1 0}

test charge-sense {receivers that give charge back on a rising output, or none, fail} -body {
    list [catch {logged [string map {charge=7.2e-15 charge=-7.2e-15} $good_log]} first] $first \
        [catch {logged [string map {charge=-7.4e-15 charge=0} $good_log]}]
} -result {1 {logged, rise: the receivers' charge is -7.2e-15 C on a rising output} 1}

test order {a path delay shorter than the gate's, or no slew, fails} -body {
    list [catch {logged [string map {path=4.5e-10 path=1.3e-10} $good_log]}] [catch {logged [string map {slew=3.9e-11 slew=0} $good_log]}]
} -result {1 1}

# the bound and the worst row
proc bound_rows {first second} {
    list [dict create path a edge rise error $first] [dict create path b edge fall error $second]
}

test bound-limits {a row just past the class's bound fails on either side, and one just inside passes} -body {
    set percent $::soloseed::driven::bound_pct
    set bound [expr {$percent / 100.0}]
    list [expr {[soloseed::driven::miss_faults [bound_rows [expr {-$bound - 1e-4}] 0.0]] eq [list [format \
            "a, rise: the timed path is %+.2f%% off ngspice, beyond %s%%" [expr {-$percent - 0.01}] $percent]]}] \
        [expr {[soloseed::driven::miss_faults [bound_rows 0.0 [expr {$bound + 1e-4}]]] eq [list [format \
            "b, fall: the timed path is %+.2f%% off ngspice, beyond %s%%" [expr {$percent + 0.01}] $percent]]}] \
        [soloseed::driven::miss_faults [bound_rows [expr {-$bound + 1e-4}] [expr {$bound - 1e-4}]]]
} -result {1 1 {}}

test worst-order {the worst row is found whichever order the rows come in} -body {
    set rows [bound_rows -0.0899 0.0301]
    list [dict get [soloseed::paths::worst $rows error] path] [dict get [soloseed::paths::worst [lreverse $rows] error] path]
} -result {a a}

test check-fails {a stand-in path far from its made-up table fails the check, and no path at all fails} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    list [catch {soloseed::check_driven_paths [case driven_rc.lib] -jobs 1 -build $build} none] $none \
        [define_shifter] [define_standin far] \
        [catch {soloseed::check_driven_paths [case driven_rc.lib] -jobs 1 -build $build} message] $message
} -match glob -output {*driven far rise*} -errorOutput {*far, rise: the timed path is *off ngspice, beyond *%*} \
    -result {1 {check_driven_paths: no driven path is defined} * far 1 {check_driven_paths: 2 fault(s)}}

test missing-cell {a library that lacks the path's cell fails} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_shifter
    set path [soloseed::driven::get [define_standin lost]]
    list [catch {soloseed::driven::deck_text $path [soloseed::paths::read_libraries [list [case paths_small.lib]]]} message] $message
} -result {1 {cell rc_stage is not in the written library */paths_small.lib}} -match glob

cleanupTests
