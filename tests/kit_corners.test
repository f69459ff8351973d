package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory kit_corners_build[pid]]]

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

proc small_kits {} {
    soloseed::read_liberty_header [file join $::cases kit_corners_tt.lib]
    set ss [soloseed::kit_corners::read_kit [file join $::cases kit_corners_ss.lib] kc_gate]
    dict create tt_025C_1v80 [soloseed::kit_corners::read_kit [file join $::cases kit_corners_tt.lib] kc_gate] \
        ss_100C_1v60 $ss ff_n40C_1v95 $ss
}

# a run of kc_gate A to X at tt's middle point, one simulated value per corner
proc small_runs {tt ss ff} {
    set runs {}
    foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} value [list $tt $ss $ff] {
        dict set runs $corner [list kc_gate A-X cell_rise middle] [dict create cell kc_gate from A to X \
            type combinational figure cell_rise point middle slew 0.05 load 0.004 value $value]
    }
    dict create plain $runs
}

proc setup_rc {name} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::build $::build
    soloseed::cache::set_folder [file join $::build cache $name]
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_corner test_corner -process tt -temp 25 -rails {VIN 1.2 VOUT 1.8 VGND 0}
    soloseed::define_cell rc_stage -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc rc_stage -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

proc rc_edge {point edge} {
    if {$edge eq "a"} {
        return "SOLOSEED_EDGE point=$point edge=a delay=7e-11 slew=1.4e-10 charge=-1.2e-14 level_start=0 level_end=1.8"
    }
    return "SOLOSEED_EDGE point=$point edge=b delay=8e-11 slew=1.5e-10 charge=1.2e-14 level_start=1.8 level_end=0"
}

# a finished session of the rc stage's two points, with the given line in place of point 1's second edge
proc rc_outcomes {last} {
    set log [join [list SOLOSEED_LOADED "SOLOSEED_BEGIN point=0" [rc_edge 0 a] [rc_edge 0 b] \
        "SOLOSEED_BEGIN point=1" [rc_edge 1 a] $last "SOLOSEED_END points=2"] \n]
    dict create rc_stage [dict create exit 0 log $log seconds 0.0]
}

proc rc_reduce {name last} {
    setup_rc $name
    set plan [soloseed::kit_corners::cell_plan rc_stage plain]
    soloseed::kit_corners::reduce rc_stage plain $plan [rc_outcomes $last]
}

# points
test points-first-middle {the first grid point and the middle slew and load of tt's index} -body {
    soloseed::kit_corners::arc_points {index_1 {1 2 3 4 5 6 7} index_2 {10 20 30 40 50 60 70}}
} -result {first {1 10} middle {4 40}}

test points-tt-header {runs with another header than tt's fail} -body {
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corner_runs -jobs 1 -build $build
} -returnCodes error -result {kit_corner_runs: the points come from the header of sky130_fd_sc_hd__tt_025C_1v80.lib, not of kit_corners_tt.lib}

# kit tables
test kit-missing-file {a missing kit library fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corners::read_kit [file join $cases nokit.lib] kc_gate
} -returnCodes error -match glob -result {cannot read *nokit.lib}

test kit-missing-cell {a cell absent from a kit library fails with its name} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corners::read_kit [file join $cases kit_corners_ss.lib] {kc_gate kc_absent}
} -returnCodes error -match glob -result {*kit_corners_ss.lib: no cell kc_absent}

test kit-missing-arc {an arc absent from a kit library fails with its name} -body {
    soloseed::kit_corners::kit_table [dict get [small_kits] ss_100C_1v60] kc_gate SLEEP X combinational cell_rise
} -returnCodes error -match glob -result {*kit_corners_ss.lib: cell kc_gate has 0 combinational arcs from SLEEP to X, not one}

test kit-missing-figure {a figure absent from a kit arc fails with its name} -body {
    soloseed::kit_corners::kit_table [dict get [small_kits] tt_025C_1v80] kc_gate SLEEP X combinational cell_fall
} -returnCodes error -match glob -result {*kit_corners_tt.lib: cell kc_gate has no cell_fall table for SLEEP to X}

test kit-template-axes {a kit table whose template puts the load on index_1 fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    set text [soloseed::read_text [file join $cases kit_corners_ss.lib]]
    set path [file join $build kit_corners_swapped.lib]
    soloseed::write_text $path [string map {
        {variable_1 : "input_net_transition";} {variable_1 : "total_output_net_capacitance";}
        {variable_2 : "total_output_net_capacitance";} {variable_2 : "input_net_transition";}} $text]
    soloseed::kit_corners::kit_table [soloseed::kit_corners::read_kit $path kc_gate] kc_gate A X combinational cell_fall
} -returnCodes error -match glob -result {*kit_corners_swapped.lib: cell kc_gate cell_fall of A to X uses template 'del_1_3_3' over 'total_output_net_capacitance, input_net_transition', not input_net_transition by total_output_net_capacitance}

test kit-template-missing {a kit table whose template the library does not hold fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    set text [soloseed::read_text [file join $cases kit_corners_ss.lib]]
    set path [file join $build kit_corners_no_template.lib]
    soloseed::write_text $path [string map {{lu_table_template ("del_1_3_3")} {lu_table_template ("del_1_4_4")}} $text]
    soloseed::kit_corners::kit_table [soloseed::kit_corners::read_kit $path kc_gate] kc_gate A X combinational cell_fall
} -returnCodes error -match glob -result {*kit_corners_no_template.lib: cell kc_gate cell_fall of A to X uses template 'del_1_3_3' over '', not input_net_transition by total_output_net_capacitance}

test kit-thresholds {a kit library measured at other thresholds than the header's fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    set text [soloseed::read_text [file join $cases kit_corners_ss.lib]]
    set path [file join $build kit_corners_ten.lib]
    soloseed::write_text $path [string map {"slew_lower_threshold_pct_rise : 20.0" "slew_lower_threshold_pct_rise : 10.0"} $text]
    soloseed::kit_corners::read_kit $path kc_gate
} -returnCodes error -match glob -result {*kit_corners_ten.lib: slew_lower_threshold_pct_rise is 10.0, where the decks measure by 20.0}

# interpolation, on tables whose four corners all differ
test kit-value-last {off the grid in both axes, last intervals: the hand value} -body {
    set kit [dict get [small_kits] tt_025C_1v80]
    set value [soloseed::kit_corners::kit_value $kit kc_gate A X combinational cell_rise 0.2 0.013]
    list [near $value [expr {0.25 * 0.25 * 0.17 + 0.75 * 0.25 * 0.26 + 0.25 * 0.75 * 0.35 + 0.75 * 0.75 * 0.47}]] \
        [format %.6f $value]
} -result {1 0.389375}

test kit-value-tt-point {tt's middle point read off ss's own grid, which it lies in the last interval of} -body {
    set kit [dict get [small_kits] ss_100C_1v60]
    lmap figure {cell_rise cell_fall} {
        format %.6f [soloseed::kit_corners::kit_value $kit kc_gate A X combinational $figure 0.05 0.004]
    }
} -result {0.488333 0.525000}

test kit-value-on-grid {tt's own point gives tt's value} -body {
    set kit [dict get [small_kits] tt_025C_1v80]
    format %.6f [soloseed::kit_corners::kit_value $kit kc_gate A X combinational cell_rise 0.05 0.004]
} -result 0.170000

test kit-value-outside {a point outside a kit grid fails with the arc and the point} -body {
    set kit [dict get [small_kits] ss_100C_1v60]
    soloseed::kit_corners::kit_value $kit kc_gate A X combinational cell_rise 0.1 0.004
} -returnCodes error -match glob -result {*kit_corners_ss.lib: kc_gate A to X cell_rise at slew 0.1, load 0.004: 0.1 lies outside the index 0.01 to 0.08}

# point rows
test rows-hand {kit values at tt's point and the ratios of kit and models} -body {
    set row [lindex [soloseed::kit_corners::point_rows [small_runs 0.10 0.16 0.07] [small_kits]] 0]
    lmap column {kit_tt kit_ss kit_ff plain_tt plain_ss plain_ff kit_ss_tt kit_ff_tt plain_ss_tt plain_ff_tt} {
        format %.4f [dict get $row $column]
    }
} -result {0.1700 0.4883 0.4883 0.1000 0.1600 0.0700 2.8725 2.8725 1.6000 0.7000}

test rows-missing-run {a source without a run at one corner fails} -body {
    set runs [small_runs 0.10 0.16 0.07]
    dict unset runs plain ff_n40C_1v95
    soloseed::kit_corners::point_rows $runs [small_kits]
} -returnCodes error -result {kit corner study: no plain run at ff_n40C_1v95 of kc_gate A-X cell_rise at the middle point}

test rows-other-point {a run at another slew than tt's fails} -body {
    set runs [small_runs 0.10 0.16 0.07]
    dict set runs plain ss_100C_1v60 {kc_gate A-X cell_rise middle} slew 0.06
    soloseed::kit_corners::point_rows $runs [small_kits]
} -returnCodes error -result {kit corner study: kc_gate A-X cell_rise ran at slew 0.06, load 0.004 at ss_100C_1v60 from plain netlists, not at slew 0.05, load 0.004}

test rows-slew-limit {a run slew one part in 1e9 off tt's passes, and just past it fails} -body {
    set result {}
    foreach slew {0.05000000004 0.0500000001} {
        set runs [small_runs 0.10 0.16 0.07]
        dict set runs plain ss_100C_1v60 {kc_gate A-X cell_rise middle} slew $slew
        lappend result [catch {soloseed::kit_corners::point_rows $runs [small_kits]}]
    }
    set result
} -result {0 1}

test rows-zero-tt {a simulated tt delay of zero gives no ratio and fails} -body {
    soloseed::kit_corners::point_rows [small_runs 0.0 0.16 0.07] [small_kits]
} -returnCodes error -result {kit corner study: no ratio plain ss/tt of kc_gate A-X cell_rise at the middle point of 0.16 to 0.0, as both must be positive}

test report-no-runs {a report of no runs fails} -body {
    soloseed::kit_corner_report {} -folder $build
} -returnCodes error -result {kit_corner_report: no run at tt_025C_1v80}

# least and greatest
proc ratio_rows {values} {
    lmap value $values {dict create name r$value kit_ss_tt $value}
}

proc picked {rows} {
    lassign [soloseed::kit_corners::extremes $rows kit_ss_tt] least greatest
    list [dict get $least name] [dict get $greatest name]
}

test extremes-order {least and greatest of unequal values, in one order and the reverse} -body {
    list [picked [ratio_rows {1.8 1.5 2.3 2.0}]] [picked [ratio_rows {2.0 2.3 1.5 1.8}]]
} -result {{r1.5 r2.3} {r1.5 r2.3}}

test extremes-ends {least and greatest at either end of the rows} -body {
    list [picked [ratio_rows {1.5 1.8 2.3}]] [picked [ratio_rows {2.3 1.8 1.5}]]
} -result {{r1.5 r2.3} {r1.5 r2.3}}

test extremes-none {no rows fail} -body {
    soloseed::kit_corners::extremes {} kit_ss_tt
} -returnCodes error -result {kit corner study: no rows for kit_ss_tt}

# session markers
test reduce-hand {a complete session gives each point's delays} -body {
    set values [rc_reduce hand [rc_edge 1 b]]
    lmap key {{rc_stage A-X cell_rise first} {rc_stage A-X cell_fall middle}} {
        list [dict get $values $key slew] [dict get $values $key load] [format %.4f [dict get $values $key value]]
    }
} -result {{0.01 0.001 0.0700} {0.02 0.002 0.0800}}

test reduce-garbled {a garbled marker fails the study with the cell and the point} -body {
    rc_reduce garbled "SOLOSEED_EDGE point=1 edge=b delay=8e-11 slew"
} -returnCodes error -match glob -result {kit corner study at test_corner from plain netlists: rc_stage, plain, point 1 (A-X, slew 0.02, load 0.002), garbled marker line: *}

test reduce-missing {a missing marker fails the study with the cell and the point} -body {
    rc_reduce missing "No. of Data Rows : 401"
} -returnCodes error -result {kit corner study at test_corner from plain netlists: rc_stage, plain, point 1 (A-X, slew 0.02, load 0.002), point 1: no SOLOSEED_EDGE marker for edge b}

test reduce-error-line {an ngspice error line fails the study} -body {
    rc_reduce error "Error: measure  delay  trig(TARG) : out of interval"
} -returnCodes error -match glob -result {*rc_stage, plain, point 1 (A-X, slew 0.02, load 0.002), Error: measure*}

test reduce-unsettled {an output that never reaches its rail fails the study} -body {
    rc_reduce unsettled [string map {level_end=0 level_end=0.9} [rc_edge 1 b]]
} -returnCodes error -match glob -result {*point 1 (A-X, slew 0.02, load 0.002), edge b: output X is at 0.9 V at level_end*}

# check deck result
proc check_run {exit lines} {
    dict create exit $exit log [join $lines \n] seconds 0.0
}

test check-result {the measured delay in ns} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    format %.6f [soloseed::kit_corners::check_result [check_run 0 {"Circuit: check" "check_delay         =  2.345000e-10 targ=  4.3e-10 trig=  2.0e-10"}]]
} -result 0.234500

test check-result-missing {a log without the delay fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corners::check_result [check_run 0 {"Circuit: check" "ngspice-45 done"}]
} -returnCodes error -result {kit corner check: the log holds no single measured delay}

test check-result-failed {a failed measure fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corners::check_result [check_run 0 {"Error: measure  check_delay  (TRIG) : out of interval" "check_delay = failed"}]
} -returnCodes error -result {kit corner check: Error: measure  check_delay  (TRIG) : out of interval}

test check-result-exit {an ngspice that exits non-zero fails} -body {
    soloseed::read_liberty_header [file join $cases kit_corners_tt.lib]
    soloseed::kit_corners::check_result [check_run 1 {"check_delay         =  2.345000e-10"}]
} -returnCodes error -result {kit corner check: ngspice exited with 1}

# a study delay at ss and one at ff against a deck of their own
proc setup_kit {corner} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::build $::build
    soloseed::cache::set_folder [file join $::build cache $corner]
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_netlist_source schematic
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
    soloseed::kit_corners::set_study_corner $corner
}

# the check is told by hand which input edge makes the output edge, and the other figure must miss it
proc second_simulation {corner volts from input figure point slew load when} {
    setup_kit $corner
    set cell sky130_fd_sc_hd__lpflow_inputiso1p_1
    set values [soloseed::kit_corners::simulate [list $cell] plain 1]
    set study [dict get $values [list $cell $from-X $figure $point]]
    set check [soloseed::kit_corners::check_delay $cell -from $from -to X -input $input \
        -output [string range $figure 5 end] -when $when -slew $slew -load $load -volts $volts \
        -folder [file join $::build check $corner]]
    set share [expr {[dict get $study value] / $check - 1}]
    set other [dict get $values [list $cell $from-X [expr {$figure eq "cell_rise" ? "cell_fall" : "cell_rise"}] $point] value]
    puts [format "kit corner check at %s: %s %s to X %s, %s point: study %.3f ps, check %.3f ps, %+.3f%%" $corner \
        $cell $from $figure $point [expr {[dict get $study value] * 1e3}] [expr {$check * 1e3}] [expr {100 * $share}]]
    list [dict get $study slew] [dict get $study load] [expr {abs($share) <= 0.02}] [expr {abs($other / $check - 1) > 0.02}]
}

test second-ss {lpflow_inputiso1p_1 A to X cell_fall at ss, first point, within 2% of its own deck} -body {
    second_simulation ss_100C_1v60 1.6 A fall cell_fall first 0.01 0.0005 {SLEEP 0}
} -result {0.01 0.0005 1 1}

test second-ff {lpflow_inputiso1p_1 SLEEP to X cell_rise at ff, middle point, within 2% of its own deck} -body {
    second_simulation ff_n40C_1v95 1.95 SLEEP rise cell_rise middle 0.122474 0.00907758 {A 0}
} -result {0.122474 0.00907758 1 1}

cleanupTests
