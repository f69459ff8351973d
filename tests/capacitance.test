package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
# two runs of the suite in one checkout must not share run folders
set build [makeDirectory capacitance_build[pid]]

proc setup_corner {rails} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::results {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_corner test_corner -process tt -temp 25 -rails $rails
}

proc define_rc {name} {
    soloseed::define_cell $name -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc $name -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

proc setup_lpflow {} {
    setup_corner {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
}

proc planted {from to {case capacitance_iso.lib}} {
    set text [soloseed::read_text [file join $::cases $case]]
    if {[string first $from $text] < 0} {
        error "planted: '$from' is not in the case"
    }
    set path [file join $::build planted.lib]
    soloseed::write_text $path [string map [list $from $to] $text]
    return $path
}

proc rows_of {rows pin} {
    set values {}
    foreach row $rows {
        if {[dict get $row pin] eq $pin} {
            dict set values [dict get $row figure] [dict get $row simulated]
        }
    }
    return $values
}

# 10 fF behind 10 kohm on a 1.2 V rail draws 12 fC on each edge, which is 0.010 pF over the swing
test rc-linear {the check simulates the series capacitor of the rc stage within 1%} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc rc_stage
    set values [rows_of [soloseed::check_capacitance [file join $cases capacitance_rc.lib] -jobs 2 -build $build] A]
    lmap figure {rise_capacitance fall_capacitance capacitance} {
        expr {abs([dict get $values $figure] / 0.010 - 1) < 0.01}
    }
} -result {1 1 1}

# the rc stage is written with its rising value doubled, and rc_slow is still charging at the window end
test rc-faults {a doubled value and a pin that has not settled both fail} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc rc_stage
    define_rc rc_slow
    set code [catch {soloseed::check_capacitance [file join $cases capacitance_rc_faults.lib] -jobs 2 -build $build} message]
    list $code $message
} -match glob -result {1 {check_capacitance: 2 fault(s) in *capacitance_rc_faults.lib}} \
    -errorOutput "*rc_slow: input A, edge a: A still draws *rc_stage: input A rise_capacitance is written as 0.02 but simulates to *(-50.*"

test deck-driver {the driven pin sits behind 2% of the ramp over its capacitance, the held one at its -when level} -body {
    setup_lpflow
    set library [soloseed::capacitance::read_library [file join $cases capacitance_iso.lib]]
    set cell sky130_fd_sc_hd__lpflow_inputiso1p_1
    lassign [soloseed::capacitance::cell_points $cell [dict get $library cells $cell] [dict get $library units]] points faults
    set deck [soloseed::capacitance::deck $cell $points]
    set ramp [expr {0.01e-9 / 0.6}]
    list $faults [llength $points] [soloseed::si [expr {0.02 * $ramp / 1.0901e-15}]] \
        [regexp -all {alter rdrive_A = 305\.78\d} $deck] [regexp -all {alter rdrive_SLEEP = 0\.001\n} $deck] \
        [regexp -all {alter @vdrive_SLEEP\[pwl\] = \[ 0 0 \S+ 0 \]} $deck] \
        [regexp -all {alter @vdrive_A\[pwl\] = \[ 0 0 5e-11 0 6\.66667e-11 1\.8 } $deck] \
        [regexp -all {alter cload_X = 5e-16\n} $deck] [regexp -all {alter cload_X = 1\.3141e-15\n} $deck]
} -result {{} 2 305.782 2 2 2 1 1 1}

test read-first-point {each pin takes the first slew and load of its own timing group} -body {
    setup_lpflow
    set library [soloseed::capacitance::read_library [file join $cases capacitance_iso.lib]]
    set cell sky130_fd_sc_hd__lpflow_inputiso1p_1
    lassign [soloseed::capacitance::cell_points $cell [dict get $library cells $cell] [dict get $library units]] points
    lmap point $points {
        list [dict get $point pin] [dict get $point to] [dict get $point when] \
            [format %.4g [dict get $point slew]] [format %.5g [dict get $point load]]
    }
} -result {{A X {SLEEP 0} 1e-11 5e-16} {SLEEP X {A 0} 2.305e-11 1.3141e-15}}

test read-missing-pin {a defined input that the library does not write fails before any simulation} -body {
    setup_lpflow
    set path [planted {        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010792;
            rise_capacitance : 0.0010772;
            fall_capacitance : 0.0010812;
        }
} {}]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *planted.lib}} \
    -errorOutput "*input SLEEP is not written as an input*"

test read-no-capacitance {a pin without rise_capacitance fails} -body {
    setup_lpflow
    set path [planted {            rise_capacitance : 0.0010772;
} {}]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *planted.lib}} \
    -errorOutput "*input SLEEP has no rise_capacitance*"

test read-garbled {a capacitance that is not a number fails with its line} -body {
    setup_lpflow
    set path [planted {fall_capacitance : 0.0010899;} {fall_capacitance : 0.00108x9;}]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {*planted.lib:17: sky130_fd_sc_hd__lpflow_inputiso1p_1 pin A has fall_capacitance '0.00108x9', not a positive number}}

test read-undefined-cell {a written cell that the flow does not define fails} -body {
    setup_lpflow
    set path [planted {cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1")} {cell ("sky130_fd_sc_hd__lpflow_inputiso1p_2")}]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *planted.lib}} \
    -errorOutput "*sky130_fd_sc_hd__lpflow_inputiso1p_2: the cell is written but not defined in the flow*"

test read-no-timing {a pin whose first arc has no written timing group fails} -body {
    setup_lpflow
    set path [planted {related_pin : "SLEEP";} {related_pin : "A";}]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *planted.lib}} \
    -errorOutput "*output X has no written timing group related to SLEEP*"

test read-missing-library {a missing library fails} -body {
    setup_lpflow
    list [catch {soloseed::check_capacitance [file join $build absent.lib] -build $build} message] $message
} -match glob -result {1 {cannot read *absent.lib}}

test jobs-checked {-jobs must be a positive integer} -body {
    setup_lpflow
    list [catch {soloseed::check_capacitance [file join $cases capacitance_iso.lib] -jobs 0 -build $build} message] $message
} -result {1 {check_capacitance: -jobs must be a positive integer}}

test marker-known {a complete SOLOSEED_CHARGE marker is read, one without current_end or with a garbled charge fails} -body {
    set good "SOLOSEED_CHARGE point=0 edge=a charge=1.96207E-15 level_start=0 level_end=1.8 current_end=1.61567E-09"
    set short "SOLOSEED_CHARGE point=0 edge=a charge=1.96207E-15 level_start=0 level_end=1.8"
    set garbled "SOLOSEED_CHARGE point=0 edge=a charge=nan level_start=0 level_end=1.8 current_end=1.61567E-09"
    set found [soloseed::check_markers "$good\nSOLOSEED_END points=1" {{CHARGE 0 a}}]
    list [dict get $found {0 a} fields charge] \
        [catch {soloseed::check_markers "$short\nSOLOSEED_END points=1" {{CHARGE 0 a}}} message] $message \
        [catch {soloseed::check_markers "$garbled\nSOLOSEED_END points=1" {{CHARGE 0 a}}} message] $message
} -result {1.96207E-15 1 {point 0: marker has no current_end} 1 {point 0: charge is 'nan', not a number}}

# cells without outputs
proc setup_bleeder {} {
    setup_lpflow
    soloseed::define_cell power_bleeder -netlist [file join $::cases power_bleeder.spice] -area 1 \
        -kit_cell sky130_fd_sc_hd__lpflow_bleeder_1 -pg_pins {{VPWR primary_power} {VGND primary_ground}} \
        -pins {{SHORT input VPWR VGND}}
}

# the stand-in's SHORT as written at its 2 fF, simulated once
proc bleeder_rows {} {
    if {![info exists ::bleeder_rows]} {
        setup_bleeder
        set ::bleeder_rows [soloseed::check_capacitance [file join $::cases capacitance_bleeder.lib] -jobs 2 -build $::build]
    }
    return $::bleeder_rows
}

# the bleeder case with SHORT written at the simulated values divided by one plus each error
proc bleeder_written {rise_error fall_error} {
    set values [rows_of [bleeder_rows] SHORT]
    set rise [expr {[dict get $values rise_capacitance] / (1 + $rise_error)}]
    set fall [expr {[dict get $values fall_capacitance] / (1 + $fall_error)}]
    set mean [dict get $values capacitance]
    planted {            capacitance : 0.0020000;
            rise_capacitance : 0.0020000;
            fall_capacitance : 0.0020000;} [format {            capacitance : %.7f;
            rise_capacitance : %.7f;
            fall_capacitance : %.7f;} $mean $rise $fall] capacitance_bleeder.lib
}

# percent errors of a pin's rows, to a tenth
proc errors_of {rows pin} {
    lmap row $rows {
        expr {[dict get $row pin] eq $pin ? round([dict get $row error] * 1000) / 10.0 : [continue]}
    }
}

test bleeder-deck {the stand-in's SHORT has one point at the kit's fastest transition, with no load and no output} -body {
    setup_bleeder
    set library [soloseed::capacitance::read_library [file join $cases capacitance_bleeder.lib]]
    lassign [soloseed::capacitance::cell_points power_bleeder [dict get $library cells power_bleeder] [dict get $library units]] points faults
    set point [lindex $points 0]
    set deck [soloseed::capacitance::deck power_bleeder $points]
    list $faults [llength $points] [dict get $point to] [dict get $point when] [format %.4g [dict get $point slew]] \
        [dict get $point load] [string first cload $deck] \
        [regexp -all {alter @vdrive_SHORT\[pwl\] = \[ 0 0 5e-11 0 6\.66667e-11 1\.8 } $deck]
} -result {{} 1 {} {} 1e-11 0 -1 1}

# 2 fF in pF within 1%, which no factor of 2 in the charge or the swing can meet
test bleeder-hand {the stand-in's SHORT simulates to its 2 fF within 1%, and the decap is accepted with nothing to judge} -body {
    set values [rows_of [bleeder_rows] SHORT]
    lmap figure {rise_capacitance fall_capacitance capacitance} {
        expr {abs([dict get $values $figure] / 0.002 - 1) < 0.01}
    }
} -result {1 1 1} -match glob -output {*capacitance power_bleeder SHORT: rise_capacitance 2.0000 fF written,*
soloseed: capacitance sky130_fd_sc_hd__lpflow_decapkapwr_3: no input pin, nothing to judge
soloseed: capacitance of 1 input(s) in *capacitance_bleeder.lib agrees with simulation within 5.0%, and 1 cell(s) without an input pin have nothing to judge
}

test bleeder-inside {SHORT simulating 4.9% above its written rise and 4.9% below its written fall passes} -body {
    set path [bleeder_written 0.049 -0.049]
    setup_bleeder
    errors_of [soloseed::check_capacitance $path -jobs 2 -build $build] SHORT
} -result {4.9 -4.9 0.0} -match glob -output *

test bleeder-outside {SHORT simulating 5.1% above its written rise and 5.1% below its written fall fails on both} -body {
    set path [bleeder_written 0.051 -0.051]
    setup_bleeder
    list [catch {soloseed::check_capacitance $path -jobs 2 -build $build} message] $message
} -match glob -result {1 {check_capacitance: 2 fault(s) in *planted.lib}} -output * \
    -errorOutput "*power_bleeder: input SHORT rise_capacitance is written as * (+5.1*, bound 5%)\n*power_bleeder: input SHORT fall_capacitance is written as * (-5.1*, bound 5%)\n*"

test bleeder-no-capacitance {SHORT written without capacitance fails before any simulation} -body {
    setup_bleeder
    set path [planted "\n            capacitance : 0.0020000;" {} capacitance_bleeder.lib]
    list [catch {soloseed::check_capacitance $path -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *planted.lib}} \
    -errorOutput "soloseed: capacitance: power_bleeder: input SHORT has no capacitance\n*"

test decap-accepted {a library of a decap alone passes with no simulation, and says it had nothing to judge} -body {
    setup_bleeder
    set text [soloseed::read_text [file join $cases capacitance_bleeder.lib]]
    set first [string first {    cell ("power_bleeder")} $text]
    set last [string first {    cell ("sky130_fd_sc_hd__lpflow_decapkapwr_3")} $text]
    set path [planted [string range $text $first [expr {$last - 1}]] {} capacitance_bleeder.lib]
    soloseed::check_capacitance $path -jobs 2 -build $build
} -result {} -match glob -output {soloseed: capacitance sky130_fd_sc_hd__lpflow_decapkapwr_3: no input pin, nothing to judge
soloseed: capacitance of 0 input(s) in *planted.lib agrees with simulation within 5.0%, and 1 cell(s) without an input pin have nothing to judge
}

test no-arc-with-output {an input that starts no arc on a cell with an output still fails} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    soloseed::define_cell rc_stage -netlist [file join $cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    list [catch {soloseed::check_capacitance [file join $cases capacitance_rc.lib] -build $build} message] $message
} -match glob -result {1 {check_capacitance: 1 fault(s) in *capacitance_rc.lib}} \
    -errorOutput "*rc_stage: input A is the -from pin of no arc in the flow*"

# judge
proc judged {written simulated} {
    set result [soloseed::capacitance::judge $written $simulated]
    list [llength [dict get $result faults]] [lmap fault [dict get $result faults] {lrange [split $fault] 2 3}]
}

set written_equal {cell {A {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0}}}

test judge-above {a rising value just past 5% above the written one fails} -body {
    judged $written_equal {cell {A {1.0501 1.0}}}
} -result {1 {{A rise_capacitance}}}

test judge-below {a falling value just past 5% below the written one fails} -body {
    judged $written_equal {cell {A {1.0 0.9499}}}
} -result {1 {{A fall_capacitance}}}

test judge-mean {a mean just past 5% fails on capacitance alone} -body {
    judged {cell {A {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 0.952}}} {cell {A {1.0 1.0}}}
} -result {1 {{A capacitance}}}

test judge-inside {values just inside 5% on both sides pass} -body {
    judged $written_equal {cell {A {1.0499 0.9501}}}
} -result {0 {}}

test judge-double {a written value twice the simulated one fails on every figure} -body {
    judged {cell {A {rise_capacitance 2.0 fall_capacitance 2.0 capacitance 2.0}}} {cell {A {1.0 1.0}}}
} -result {3 {{A rise_capacitance} {A fall_capacitance} {A capacitance}}}

test judge-swapped {rise and fall written the wrong way round fail, while their mean still agrees} -body {
    judged {cell {A {rise_capacitance 1.0 fall_capacitance 1.2 capacitance 1.1}}} {cell {A {1.2 1.0}}}
} -result {2 {{A rise_capacitance} {A fall_capacitance}}}

test judge-missing {a written pin with no simulated value fails} -body {
    judged {cell {A {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0} B {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0}}} \
        {cell {A {1.0 1.0}}}
} -result {1 {{B has}}}

test judge-garbled {a written value that is not a number, and a simulated one, fail} -body {
    list [judged {cell {A {rise_capacitance 1.0x fall_capacitance 1.0 capacitance 1.0}}} {cell {A {1.0 1.0}}}] \
        [judged $written_equal {cell {A {nan 1.0}}}]
} -result {{1 {{A rise_capacitance}}} {1 {{A simulates}}}}

test judge-worst-first {the worst error is picked when it comes first} -body {
    set written {cell {A {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0} B {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0}}}
    set worst [dict get [soloseed::capacitance::judge $written {cell {A {0.96 1.0} B {1.02 1.0}}}] worst]
    list [dict get $worst pin] [dict get $worst figure] [format %.2f [dict get $worst error]]
} -result {A rise_capacitance -0.04}

test judge-worst-last {the worst error is picked when it comes last} -body {
    set written {cell {A {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0} B {rise_capacitance 1.0 fall_capacitance 1.0 capacitance 1.0}}}
    set worst [dict get [soloseed::capacitance::judge $written {cell {A {1.02 1.0} B {1.0 0.96}}}] worst]
    list [dict get $worst pin] [dict get $worst figure] [format %.2f [dict get $worst error]]
} -result {B fall_capacitance -0.04}

# an edge whose charge has not settled, listed with its reason
set listed [soloseed::capacitance::listed {{cell_a A fall "a reason"}}]

test listed-unsettled {a listed edge that has not settled is printed with its reason and does not fail} -body {
    soloseed::capacitance::settled_or_listed cell_a A b 1 "still draws 1e-8 A" $listed
} -output "soloseed: capacitance cell_a input A, fall: listed miss: still draws 1e-8 A; a reason\n"

test listed-settles {a listed edge whose charge settles fails, so that its listing is removed} -body {
    soloseed::capacitance::settled_or_listed cell_a A b 0 "still draws 1e-12 A" $listed
} -returnCodes error -result {edge b: A is listed as unsettled, but its charge settles within the window: remove the listing}

test listed-other-edge {the other edge of a listed pin still fails when it has not settled} -body {
    soloseed::capacitance::settled_or_listed cell_a A a 1 "still draws 1e-8 A" $listed
} -returnCodes error -result {edge a: A still draws 1e-8 A}

test listed-garbled {an entry without an edge of rise or fall, or without its reason, fails} -body {
    list [catch {soloseed::capacitance::listed {{cell_a A both "a reason"}}} one] $one \
        [catch {soloseed::capacitance::listed {{cell_a A fall}}} two] $two
} -result {1 {check_capacitance: a -listed_unsettled entry is {cell pin rise|fall reason}, not 'cell_a A both "a reason"'} 1 {check_capacitance: a -listed_unsettled entry is {cell pin rise|fall reason}, not 'cell_a A fall'}}

cleanupTests
