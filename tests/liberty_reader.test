package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require soloseed

set cases [file join [file dirname [file normalize [info script]]] cases]
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_cell sky130_fd_sc_hd__lpflow_inputiso1p_1

proc case {name} {
    file join $::cases $name
}

# the kit library is 12 MB, so it is read once
proc kit_header {} {
    if {![info exists ::kit_header]} {
        set ::kit_header [soloseed::liberty::read_header $::kit_lib [list $::kit_cell]]
    }
    return $::kit_header
}

proc kit_table {pin related table} {
    foreach grid [dict get [kit_header] grids $::kit_cell] {
        if {[dict get $grid pin] eq $pin && [dict get $grid related_pin] eq $related
                && [dict get $grid table] eq $table} {
            return $grid
        }
    }
    return {}
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * max(1.0, abs($b))}
}

# kit header
test kit-units {time and capacitance units of the kit} -body {
    list [near [dict get [kit_header] units time] 1e-9] [near [dict get [kit_header] units capacitance] 1e-12]
} -result {1 1}

test kit-thresholds {delay and slew thresholds} -body {
    set attributes [dict get [kit_header] attributes]
    lmap key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
              output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
              slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        expr {double([dict get $attributes $key])}
    }
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0}

test kit-derate {slew derate} -body {
    expr {double([dict get [kit_header] attributes slew_derate_from_library])}
} -result 1.0

test kit-nominal {nominal process, temperature and voltage} -body {
    set attributes [dict get [kit_header] attributes]
    lmap key {nom_process nom_temperature nom_voltage} {expr {double([dict get $attributes $key])}}
} -result {1.0 25.0 1.8}

test kit-operating-conditions {operating conditions tt_025C_1v80} -body {
    set conditions [dict get [kit_header] operating_conditions]
    list [dict keys $conditions] \
        [lmap key {voltage process temperature} {expr {double([dict get $conditions tt_025C_1v80 $key])}}]
} -result {tt_025C_1v80 {1.8 1.0 25.0}}

test kit-voltage-map {voltage_map names} -body {
    lsort [dict keys [dict get [kit_header] voltage_map]]
} -result {KAPWR LOWLVPWR VGND VNB VPB VPWR VPWRIN VSS}

test kit-template {lu_table_template del_1_7_7} -body {
    dict get [kit_header] templates del_1_7_7
} -result {variable_1 input_net_transition variable_2 total_output_net_capacitance}

test kit-index {7 by 7 index of the A to X cell_rise} -body {
    set grid [kit_table X A cell_rise]
    set index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    set index_2 {0.0005 0.00131413 0.00345385 0.00907758 0.0238581 0.0627052 0.164805}
    list [llength [dict get $grid index_1]] [llength [dict get $grid index_2]] \
        [lmap value [dict get $grid index_1] expected $index_1 {near $value $expected}] \
        [lmap value [dict get $grid index_2] expected $index_2 {near $value $expected}]
} -result {7 7 {1 1 1 1 1 1 1} {1 1 1 1 1 1 1}}

test kit-cell-pins {pin and pg_pin names of the kit cell} -body {
    set facts [dict get [kit_header] cells $::kit_cell]
    list [lsort [dict get $facts pins]] [lsort [dict get $facts pg_pins]]
} -result {{A SLEEP X} {VGND VNB VPB VPWR}}

# small header of our own
test small-header {a well-formed header reads} -body {
    set header [soloseed::liberty::read_header [case small_header.lib] small_buf]
    list [dict get $header name] [near [dict get $header units time] 1e-9] [dict get $header voltage_map] \
        [dict get [lindex [dict get $header grids small_buf] 0] index_1]
} -result {small_header 1 {VPWR 1.8 VGND 0.0} {0.01 0.1}}

test small-header-command {read_liberty_header keeps the header for later commands} -setup {
    set saved $::soloseed::header
} -body {
    list [soloseed::read_liberty_header [case small_header.lib] -cells small_buf] \
        [near [soloseed::header_get units time] 1e-9]
} -cleanup {
    set ::soloseed::header $saved
} -result {small_header 1}

# garbled inputs
test garbled-semicolon {a missing ';' names file and line} -body {
    soloseed::liberty::read_header [case missing_semicolon.lib] small_buf
} -returnCodes error -match glob -result "[case missing_semicolon.lib]:3: *time_unit*';'*"

test garbled-unclosed-cell {a cell group cut off names file and line} -body {
    soloseed::liberty::read_header [case truncated_cell.lib] small_buf
} -returnCodes error -match glob -result "[case truncated_cell.lib]:27: *never closed*"

test garbled-unclosed-header {an unclosed header group names file and line} -body {
    soloseed::liberty::read_header [case unclosed_group.lib] small_buf
} -returnCodes error -match regexp -result "^[case unclosed_group.lib]:\[0-9\]+: "

test garbled-unclosed-in-cell {a group left open inside a cell fails} -body {
    soloseed::liberty::read_header [case unclosed_cell_group.lib] small_buf
} -returnCodes error -match regexp -result "^[case unclosed_cell_group.lib]:\[0-9\]+: "

test garbled-unmatched-fails {an unmatched '\}' fails naming the file} -body {
    soloseed::liberty::read_header [case unmatched_brace.lib] small_buf
} -returnCodes error -match glob -result "[case unmatched_brace.lib]:*unmatched*"

test garbled-unmatched-line {an unmatched '\}' names its own line} -body {
    soloseed::liberty::read_header [case unmatched_brace.lib] small_buf
} -returnCodes error -match glob -result "[case unmatched_brace.lib]:27: *"

test garbled-comment-line {lines after a comment of several lines keep their number} -body {
    soloseed::liberty::read_header [case comment_semicolon.lib] small_buf
} -returnCodes error -match glob -result "[case comment_semicolon.lib]:5: *"

test garbled-index {a non-numeric index value names file and line} -body {
    soloseed::liberty::read_header [case bad_index.lib] small_buf
} -returnCodes error -match glob -result "[case bad_index.lib]:36: '0.1x' is not a number"

test garbled-no-derate {a header lacking slew_derate_from_library names the file} -body {
    soloseed::liberty::read_header [case no_derate.lib] small_buf
} -returnCodes error -match glob -result "[case no_derate.lib]: *slew_derate_from_library"

test garbled-unknown-cell {an unknown cell names the file and the cell} -body {
    soloseed::liberty::read_header [case small_header.lib] sky130_fd_sc_hd__lpflow_isobufsrc_8
} -returnCodes error -match glob -result "[case small_header.lib]: *sky130_fd_sc_hd__lpflow_isobufsrc_8"

test garbled-missing-file {a missing file is named} -body {
    soloseed::liberty::read_header [case absent.lib] small_buf
} -returnCodes error -match glob -result "*[case absent.lib]*"

test garbled-keeps-header {a failed read leaves the header as it was} -setup {
    set saved $::soloseed::header
    set ::soloseed::header {path kept}
} -body {
    catch {soloseed::read_liberty_header [case missing_semicolon.lib]}
    set ::soloseed::header
} -cleanup {
    set ::soloseed::header $saved
} -result {path kept}

# a grid point of a written table, on a table whose values all differ
set grid_table {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{1 2 3} {4 5 6}}}

test grid-value-on {the value at a grid point, the last row and column among them} -body {
    list [soloseed::liberty::grid_value $grid_table 0.01 0.001] [soloseed::liberty::grid_value $grid_table 0.1 0.1] \
        [soloseed::liberty::grid_value $grid_table 0.1 0.01]
} -result {1 6 5}

test grid-value-off {a slew or a load off the grid gives nothing, in either axis} -body {
    list [soloseed::liberty::grid_value $grid_table 0.05 0.01] [soloseed::liberty::grid_value $grid_table 0.1 0.05]
} -result {{} {}}

# leakage and internal energy of a written library
test power-leakage {cell_leakage_power and one leakage group per state and power pin} -body {
    set cell [dict get [soloseed::liberty::read_library [case power_small.lib]] cells kapwr_buf]
    list [dict get $cell cell_leakage_power] [llength [dict get $cell leakage]] \
        [lmap group [dict get $cell leakage] {dict filter $group key when related_pg_pin value}]
} -result {0.0151000 4 {{when !A related_pg_pin KAPWR value 0.0021} {when !A related_pg_pin VPWR value 0.0105} {when A related_pg_pin KAPWR value 0.0034} {when A related_pg_pin VPWR value 0.0142}}}

test power-output-groups {an output's groups by related pin, power pin and when, with both tables} -body {
    set groups [dict get [soloseed::liberty::read_library [case power_small.lib]] cells iso_buf pins X internal_power]
    set second [lindex $groups 1]
    list [lmap group $groups {list [dict get $group related_pin] [dict get $group related_pg_pin] [dict get $group when]}] \
        [lsort [dict keys [dict get $second tables]]] [dict get $second tables fall_power index_2] \
        [lindex [dict get $second tables rise_power values] 2 1] [dict get $second tables rise_power template]
} -result {{{A VPWR !SLEEP} {SLEEP VPWR A}} {fall_power rise_power} {0.001 0.01 0.1} 0.019 power_1_3_3}

test power-input-groups {an input's groups over input transition alone, with one row of values} -body {
    set groups [dict get [soloseed::liberty::read_library [case power_small.lib]] cells iso_latch pins SLEEP_B internal_power]
    set first [dict get [lindex $groups 0] tables rise_power]
    list [lmap group $groups {list [dict get $group related_pin] [dict get $group when]}] \
        [dict get $first index_1] [dict get $first index_2] [dict get $first values]
} -result {{{{} D&Q} {{} !D&!Q}} {0.01 0.1 1.0} {} {0.00213 0.00224 0.00268}}

test power-pg-pins-latch {pg_pin types, the latch group and the power template} -body {
    set written [soloseed::liberty::read_library [case power_small.lib]]
    list [dict get $written cells kapwr_buf pg_pins KAPWR pg_type] [dict get $written cells iso_latch latch] \
        [dict get $written templates power_1_3] [dict get $written voltage_map KAPWR]
} -result {backup_power {state IQ state_n IQ_N data_in D enable SLEEP_B} {input_transition_time {}} 1.6}

test power-absent {a library without power groups reads them as empty} -body {
    set cell [dict get [soloseed::liberty::read_library [file join $::cases paths_small.lib]] cells inv_t]
    list [dict get $cell cell_leakage_power] [dict get $cell leakage] [dict get $cell pins A internal_power] \
        [dict get $cell pins Y internal_power]
} -result {{} {} {} {}}

test power-garbled-table {a power table with a short row fails naming file and line} -body {
    soloseed::liberty::read_library [case power_garbled.lib]
} -returnCodes error -result "[case power_garbled.lib]:148: a row of table rise_power has 2 values for 3 index_2 values"

set power_folder [file join [temporaryDirectory] power_reader]

test power-garbled-leakage {a leakage value that is no number fails naming file and line} -setup {
    set folder [makeDirectory power_reader]
    set path [file join $folder leakage.lib]
    set text [soloseed::read_text [case power_shifter.lib]]
    soloseed::write_text $path [string map {"value : 0.0264000;" "value : 0.0264x;"} $text]
} -body {
    soloseed::liberty::read_library $path
} -cleanup {
    removeDirectory power_reader
} -returnCodes error -match glob -result "[file join $power_folder leakage.lib]:*: leakage_power has value '0.0264x', not a number"

test power-one-axis-delay {a delay table without index_2 still fails} -setup {
    set folder [makeDirectory power_reader]
    set path [file join $folder delay.lib]
    set text [soloseed::read_text [case power_shifter.lib]]
    set start [string first "cell_rise" $text]
    set at [string first "index_2" $text $start]
    soloseed::write_text $path [string replace $text $at [expr {[string first \n $text $at] - 1}] ""]
} -body {
    soloseed::liberty::read_library $path
} -cleanup {
    removeDirectory power_reader
} -returnCodes error -match glob -result "[file join $power_folder delay.lib]:*: table cell_rise has no index_2"

test unit-scale {voltage and leakage units with and without a prefix or a space} -body {
    lmap {name text} {voltage_unit 1V voltage_unit 1mV leakage_power_unit 1nW leakage_power_unit {10 pW}} {
        soloseed::liberty::unit_scale $name $text lib
    }
} -result {1 0.001 1e-9 1e-11}

test unit-scale-garbled {a unit of another quantity fails} -body {
    soloseed::liberty::unit_scale leakage_power_unit 1nA lib
} -returnCodes error -result {lib: leakage_power_unit '1nA' is not understood}

cleanupTests
