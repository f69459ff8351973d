package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

testConstraint knownMiss 0

set cases [file join $root tests cases]
set build [file normalize [makeDirectory power_char_build[pid]]]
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

proc stage_cell {} {
    dict get [soloseed::liberty::read_library [stage_library $::build]] cells power_stage
}

proc stage_group {cell rail} {
    foreach group [dict get $cell pins X internal_power] {
        if {[dict get $group related_pg_pin] eq $rail} {
            return $group
        }
    }
    error "no internal_power group of $rail"
}

# stand-in cell, hand values
# leak resistors of 1 G from VIN, 2 G from VOUT, 3 G from VPB and 4 G from X, which draws from VOUT through
# the 10 kohm pull-up while A is high; V squared over R in the kit's nW
proc stage_leakage {} {
    set vin [expr {1.2 * 1.2 / 1e9 / 1e-9}]
    set vout [expr {(1.8 * 1.8 / 2e9 + 1.5 * 1.5 / 3e9) / 1e-9}]
    set output [expr {1.8 * 1.8 / (4e9 + 10e3) / 1e-9}]
    dict create !A [list VIN $vin VOUT $vout] A [list VIN $vin VOUT [expr {$vout + $output}]]
}

test stage-leakage {each state's leakage per power pin, VPB's under VOUT at its own voltage} -body {
    set hand [stage_leakage]
    set checks {}
    foreach group [dict get [stage_cell] leakage] {
        set when [dict get $group when]
        set rail [dict get $group related_pg_pin]
        lappend checks [list "$when $rail" [dict get $group value] [dict get $hand $when $rail] 1e-5]
    }
    list [llength $checks] [misses $checks]
} -result {4 {}}

test stage-cell-leakage {cell_leakage_power is the mean over the states of the sum over the pins} -body {
    set hand [stage_leakage]
    set sums [lmap when {!A A} {expr {[dict get $hand $when VIN] + [dict get $hand $when VOUT]}}]
    misses [list [list cell_leakage_power [dict get [stage_cell] cell_leakage_power] [expr {([lindex $sums 0] + [lindex $sums 1]) / 2}] 1e-5]]
} -result {}

# at slew 0.02 ns and load 0.002 pF the rising edge charges 10 fF from VOUT at 1.8 V and 5 fF from VIN at
# 1.2 V, in pJ, and the load's 2 fF at 1.8 V is taken back out of VOUT. The falling edge draws nothing.
test stage-energy {rise_power and fall_power of each pin at one grid point} -body {
    set cell [stage_cell]
    set hand [dict create VIN [expr {5e-15 * 1.2 * 1.2 / 1e-12}] VOUT [expr {10e-15 * 1.8 * 1.8 / 1e-12}]]
    set checks {}
    set falls {}
    foreach rail {VIN VOUT} {
        set tables [dict get [stage_group $cell $rail] tables]
        set rise [lindex [soloseed::liberty::grid_value [dict get $tables rise_power] 0.02 0.002] 0]
        set fall [lindex [soloseed::liberty::grid_value [dict get $tables fall_power] 0.02 0.002] 0]
        lappend checks [list "$rail rise_power" $rise [dict get $hand $rail] 0.01]
        lappend falls [expr {abs($fall) < 0.01 * [dict get $hand $rail]}]
    }
    list [misses $checks] $falls
} -result {{} {1 1}}

test stage-liberty-groups {one leakage_power group per state and power pin, internal_power by related_pg_pin} -body {
    set text [soloseed::read_text [stage_library $build]]
    set cell [dict get [soloseed::liberty::read_library [file join $build stage.lib]] cells power_stage]
    set leakage [lsort [lmap group [dict get $cell leakage] {list [dict get $group when] [dict get $group related_pg_pin]}]]
    set internal [lsort [lmap group [dict get $cell pins X internal_power] {
        list [dict get $group related_pin] [dict get $group related_pg_pin] [lsort [dict keys [dict get $group tables]]]
    }]]
    list $leakage $internal [regexp -all {leakage_power \(\) \{\s+when : "[!A]+";\s+related_pg_pin : "V[A-Z]+";\s+value : } $text] \
        [llength [dict get $cell pins A internal_power]]
} -result {{{!A VIN} {!A VOUT} {A VIN} {A VOUT}} {{A VIN {fall_power rise_power}} {A VOUT {fall_power rise_power}}} 4 0}

# lpflow cells at tt
proc setup_lpflow {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::results {}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root flows corners tt_025C_1v80.tcl]
    }
}

# the six cells of the specification, the KAPWR isolation buffer, the tap level shifter from LOWLVPWR and the
# bleeder, one of each arrangement of power pins; the other isolation cells of the family have the pins of
# lpflow_inputiso1p_1, the clock inverters those of lpflow_clkbufkapwr_2, and the other tap level shifters
# those of the one of their kind defined here. The decaps' currents lie below the resolution, so their
# states are summed in a test of their own.
set lpflow_cells {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 sky130_fd_sc_hd__lpflow_isobufsrckapwr_16
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 sky130_fd_sc_hd__lpflow_bleeder_1 sky130_fd_sc_hd__lpflow_decapkapwr_3}
set decap sky130_fd_sc_hd__lpflow_decapkapwr_3

# one session per cell with the first state that needs no stored value, two at a time. The isolation
# cell's session also holds its other states and its first arc point, and a second session holds that arc
# point alone.
proc lpflow_runs {} {
    if {[info exists ::lpflow_runs]} {
        return $::lpflow_runs
    }
    set isolation sky130_fd_sc_hd__lpflow_inputiso1p_1
    set jobs {}
    foreach cell [lsearch -all -inline -not -exact $::lpflow_cells $isolation] {
        set folder [file join $::build lpflow $cell]
        soloseed::session::prepare $folder [soloseed::deck_text $cell 1 [lrange [soloseed::power::leakage_points $cell 0] 0 0]]
        lappend jobs [list $cell $folder]
    }
    set arc [lindex [soloseed::cell_get $isolation arcs] 0]
    set arc_point [dict create kind arc arc 0 slew [lindex [dict get $arc index_1] 0] load [lindex [dict get $arc index_2] 0]]
    set leakage [soloseed::power::leakage_points $isolation 0]
    set folder [file join $::build lpflow $isolation with_leakage]
    soloseed::session::prepare $folder [soloseed::deck_text $isolation 1 \
        [concat $leakage [list [dict merge $arc_point [dict create id [llength $leakage]]]]]]
    lappend jobs [list "$isolation with leakage" $folder]
    set folder [file join $::build lpflow $isolation arc_alone]
    soloseed::session::prepare $folder [soloseed::deck_text $isolation 1 [list [dict merge $arc_point {id 0}]]]
    lappend jobs [list "$isolation arc alone" $folder]
    set ::lpflow_runs [soloseed::session::run_all $jobs 2]
}

proc run_fields {id point edge expected} {
    set run [dict get [lpflow_runs] $id]
    set outcome [soloseed::session_outcome [dict get $run exit] [dict get $run log] $expected]
    if {[dict get $outcome status] ne "ok"} {
        error "$id: [dict get $outcome reason]"
    }
    dict get [soloseed::check_markers [dict get $outcome markers] $expected] [list $point $edge] fields
}

# every i_PIN of the marker at its rail's voltage, in W, against the reduced per-pin values in the kit's nW
test lpflow-leakage-sum {one state's groups sum to the power of every source, in each arrangement of power pins} -body {
    setup_lpflow
    lpflow_runs
    set found {}
    foreach cell [lsearch -all -inline -not -exact $::lpflow_cells $::decap] {
        set id [expr {$cell eq "sky130_fd_sc_hd__lpflow_inputiso1p_1" ? "$cell with leakage" : $cell}]
        set fields [run_fields $id 0 op {{LEAK 0 op}}]
        set state [dict get [lindex [soloseed::power::leakage_points $cell 0] 0] state]
        set values [soloseed::power::reduce_leakage $cell $state $fields]
        set sum [expr {[tcl::mathop::+ {*}[dict values $values]] * 1e-9}]
        set total 0.0
        dict for {pin volts} [soloseed::rail_map $cell] {
            set total [expr {$total - $volts * [dict get $fields i_$pin]}]
        }
        lappend found [list $cell [expr {abs($sum - $total) <= 1e-9 * abs($total)}] [expr {$total > 0}]]
    }
    set found
} -result {{sky130_fd_sc_hd__lpflow_inputiso1p_1 1 1} {sky130_fd_sc_hd__lpflow_isobufsrc_8 1 1} {sky130_fd_sc_hd__lpflow_inputisolatch_1 1 1} {sky130_fd_sc_hd__lpflow_clkbufkapwr_2 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 1 1} {sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 1 1} {sky130_fd_sc_hd__lpflow_bleeder_1 1 1}}

# F5 of the family's review: the decap's only state draws currents of the order of 1e-18 A or none, which the
# models do not resolve, so every power pin reads 0
test lpflow-decap-resolution {the decap's sources all draw less than the resolution, and both power pins read 0} -body {
    setup_lpflow
    set fields [run_fields $::decap 0 op {{LEAK 0 op}}]
    set state [dict get [lindex [soloseed::power::leakage_points $::decap 0] 0] state]
    set below [lmap pin [dict keys [soloseed::rail_map $::decap]] {
        expr {abs([dict get $fields i_$pin]) < $::soloseed::power::current_resolution}
    }]
    list [lsort -unique $below] [soloseed::power::state_when $::decap $state] [soloseed::power::reduce_leakage $::decap $state $fields]
} -result {1 {} {KAPWR 0.0 VPWR 0.0}}

test lpflow-transient-after-leakage {an arc point after the leakage points gives the digits it gives alone} -body {
    setup_lpflow
    set isolation sky130_fd_sc_hd__lpflow_inputiso1p_1
    set last [llength [soloseed::power::leakage_points $isolation 0]]
    set differ {}
    foreach edge {a b} {
        set after [run_fields "$isolation with leakage" $last $edge [list [list EDGE $last a] [list EDGE $last b]]]
        set alone [run_fields "$isolation arc alone" 0 $edge {{EDGE 0 a} {EDGE 0 b}}]
        foreach name {delay slew charge} {
            if {[dict get $after $name] ne [dict get $alone $name]} {
                lappend differ [list $edge $name [dict get $after $name] [dict get $alone $name]]
            }
        }
    }
    list $last $differ
} -result {4 {}}

# stand-in latch, held states
proc held_run {storage} {
    define_latch $::build $storage
    set ::soloseed::build $::build
    soloseed::cache::set_folder [file join $::build cache]
    set plan [soloseed::held_plan power_latch]
    set outcomes [soloseed::session::run_all [list [list "power_latch held" [dict get $plan folder]]] 2]
    set state [soloseed::char_state power_latch]
    set code [catch {soloseed::absorb_held power_latch 1 $plan $outcomes state} message]
    dict create plan $plan outcomes $outcomes state $state code $code message $message
}

test held-states {with the storage nodes set, each held state solves to its stored Q} -body {
    set run [held_run {storage {s s_n}}]
    set markers [soloseed::marker_lines [dict get $run outcomes "power_latch held" log]]
    set rows {}
    foreach point [dict get $run plan points] state [dict get $run state power_latch leakage] {
        set fields [dict get [soloseed::check_markers $markers [dict get $run plan expected]] [list [dict get $point id] op] fields]
        lappend rows [list [dict get $state when] [dict get $fields level_Q]]
    }
    list [dict get $run code] $rows
} -result {0 {{!D&!SLEEP_B&Q 1.8} {D&!SLEEP_B&Q 1.8} {!D&!SLEEP_B&!Q 0} {D&!SLEEP_B&!Q 0}}}

test held-states-no-storage {without storage nodes a stored 1 falls to 0 and the state is named} -body {
    set run [held_run {}]
    list [dict get $run code] [dict get $run message]
} -result {1 {0 {state !D&!SLEEP_B&Q: Q is at 0 V, not at its high rail}}}

# states
test latch-leakage-states {the latch's states are the six whens of the kit's library} -body {
    setup_lpflow
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    set path [file join [soloseed::kit_get lib] sky130_fd_sc_hd__tt_025C_1v80.lib]
    lassign [soloseed::liberty::cell_text [soloseed::read_text $path] $cell $path] text
    set kit [lmap {-> when} [regexp -all -inline {leakage_power \(\) \{[^\}]*?when : "([^"]*)"} $text] {set when}]
    set ours [lmap state [soloseed::power::leakage_states $cell] {soloseed::power::state_when $cell $state}]
    list [llength $ours] [expr {[lsort $ours] eq [lsort $kit]}] $ours
} -result {6 1 {!D&!SLEEP_B&!Q !D&!SLEEP_B&Q !D&SLEEP_B&!Q D&!SLEEP_B&!Q D&!SLEEP_B&Q D&SLEEP_B&Q}}

test input-states {isolation cells have two states, the latch three, buffers, inverters, level shifters and decaps none, the bleeder one with no when, with each enable's sense} -body {
    setup_lpflow
    lmap cell $::soloseed::cell_order {
        list [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] \
            [lmap state [soloseed::power::input_states $cell] {list [dict get $state pin] [dict get $state when]}]
    }
} -result {{inputiso1p_1 {{A SLEEP} {SLEEP A}}} {isobufsrc_8 {{A SLEEP} {SLEEP !A}}} {inputisolatch_1 {{SLEEP_B D&Q} {SLEEP_B !D&!Q} {D !SLEEP_B}}} {clkbufkapwr_2 {}} {lsbuf_lh_isowell_4 {}} {lsbuf_lh_hl_isowell_tap_1 {}} {inputiso0n_1 {{A !SLEEP_B} {SLEEP_B !A}}} {inputiso0p_1 {{A SLEEP} {SLEEP !A}}} {inputiso1n_1 {{A !SLEEP_B} {SLEEP_B A}}} {isobufsrc_1 {{A SLEEP} {SLEEP !A}}} {isobufsrc_2 {{A SLEEP} {SLEEP !A}}} {isobufsrc_4 {{A SLEEP} {SLEEP !A}}} {isobufsrc_16 {{A SLEEP} {SLEEP !A}}} {isobufsrckapwr_16 {{A SLEEP} {SLEEP !A}}} {lsbuf_lh_isowell_tap_1 {}} {lsbuf_lh_isowell_tap_2 {}} {lsbuf_lh_isowell_tap_4 {}} {lsbuf_lh_hl_isowell_tap_2 {}} {lsbuf_lh_hl_isowell_tap_4 {}} {clkbufkapwr_1 {}} {clkbufkapwr_4 {}} {clkbufkapwr_8 {}} {clkbufkapwr_16 {}} {clkinvkapwr_1 {}} {clkinvkapwr_2 {}} {clkinvkapwr_4 {}} {clkinvkapwr_8 {}} {clkinvkapwr_16 {}} {bleeder_1 {{SHORT {}}}} {decapkapwr_3 {}} {decapkapwr_4 {}} {decapkapwr_6 {}} {decapkapwr_8 {}} {decapkapwr_12 {}}}

# marker fields
# 6 fC from VIN, 21.6 fC from VOUT and 0.1 fC from VPB over a 1 ns window, less 1.2, 0.9 and 0.5 nA of
# leakage. VPB counts at 1.5 V under VOUT, and a 2 fF load at 1.8 V comes off VOUT.
set edge_fields {q_VIN -6e-15 i_VIN -1.2e-9 q_VOUT -2.16e-14 i_VOUT -9e-10 q_VPB -1e-16 i_VPB -5e-10 window 1e-9}

test edge-energy {each pin's energy from its charge less its leakage, in pJ} -body {
    define_stage $build
    set energy [soloseed::power::edge_energy power_stage $edge_fields 2e-15 X]
    set vin [expr {1.2 * (6e-15 - 1.2e-18) / 1e-12}]
    set vout [expr {(1.8 * (2.16e-14 - 9e-19) + 1.5 * (1e-16 - 5e-19) - 2e-15 * 1.8 * 1.8) / 1e-12}]
    list [lsort [dict keys $energy]] [misses [list [list VIN [dict get $energy VIN] $vin 1e-12] [list VOUT [dict get $energy VOUT] $vout 1e-12]]]
} -result {{VIN VOUT} {}}

test edge-energy-no-load {with no output named, nothing comes off VOUT} -body {
    define_stage $build
    set energy [soloseed::power::edge_energy power_stage $edge_fields]
    set vout [expr {(1.8 * (2.16e-14 - 9e-19) + 1.5 * (1e-16 - 5e-19)) / 1e-12}]
    misses [list [list VOUT [dict get $energy VOUT] $vout 1e-12]]
} -result {}

test edge-energy-missing {a field that is missing fails} -body {
    define_stage $build
    soloseed::power::edge_energy power_stage [dict remove $edge_fields q_VOUT]
} -returnCodes error -result {no q_VOUT for the energy of VOUT}

test edge-energy-garbled {a field that is not a number fails} -body {
    define_stage $build
    soloseed::power::edge_energy power_stage [dict replace $edge_fields i_VPB 5e-10x]
} -returnCodes error -result {no i_VPB for the energy of VPB}

test edge-energy-no-window {a marker without its window fails} -body {
    define_stage $build
    soloseed::power::edge_energy power_stage [dict remove $edge_fields window]
} -returnCodes error -result {no window for the energy of VIN}

set leak_fields {level_X 1.8 i_VIN -1.2e-9 i_VOUT -1.35e-9 i_VPB -5e-10 i_VGND 3.05e-9}

test reduce-leakage {each power pin's leakage in nW, VPB's under VOUT} -body {
    define_stage $build
    set values [soloseed::power::reduce_leakage power_stage {inputs {A 1} held {}} $leak_fields]
    misses [list [list VIN [dict get $values VIN] 1.44 1e-12] [list VOUT [dict get $values VOUT] [expr {1.8 * 1.35 + 1.5 * 0.5}] 1e-12]]
} -result {}

test reduce-leakage-wrong-rail {an output at the other rail fails and names the state} -body {
    define_stage $build
    soloseed::power::reduce_leakage power_stage {inputs {A 1} held {}} [dict replace $leak_fields level_X 0]
} -returnCodes error -result {state A: X is at 0 V, not at its high rail}

test reduce-leakage-no-level {a marker without the output's level fails} -body {
    define_stage $build
    soloseed::power::reduce_leakage power_stage {inputs {A 1} held {}} [dict remove $leak_fields level_X]
} -returnCodes error -result {state A: no level of X}

test reduce-leakage-garbled {a current that is not a number fails} -body {
    define_stage $build
    soloseed::power::reduce_leakage power_stage {inputs {A 1} held {}} [dict replace $leak_fields i_VPB nan]
} -returnCodes error -result {state A: no current of VPB}

# F5 of the family's review: a source's current below 1e-16 A in magnitude is taken as 0, one just above is
# kept, of either sign, and the writer writes the first as 0
test leakage-resolution {currents just below the resolution become 0, just above stay, of either sign} -body {
    define_stage $build
    lmap current {0.99e-16 -0.99e-16 1.01e-16 -1.01e-16} {
        set values [soloseed::power::reduce_leakage power_stage {inputs {A 1} held {}} \
            [dict replace $leak_fields i_VIN $current]]
        set lines [soloseed::writer::leakage_groups [dict create leakage [list [dict create when A values $values]]]]
        lindex [lsearch -all -inline $lines {*value : *}] 0
    }
} -result {{            value : 0;} {            value : 0;} {            value : -1.212e-07;} {            value : 1.212e-07;}}

# F2 of the family's review: the leakage taken off an edge's charge is the starting state's up to the input's
# 50% crossing, half the ramp into the window, and the final state's after it. Over a 1 ns window with a
# 0.2 ns ramp that is 0.9 ns of the difference, 0.5 nW on VIN and 2 nW on VOUT, in pJ.
set split_leakage {{when !A values {VIN 1.0 VOUT 2.0}} {when A values {VIN 1.5 VOUT 4.0}}}

test split-energy {the difference of the two states' leakage comes off the window after the 50% crossing} -body {
    define_stage $build
    set start [soloseed::power::find_state power_stage {A 0} {}]
    set final [soloseed::power::find_state power_stage {A 1} {}]
    set plain [soloseed::power::edge_energy power_stage $edge_fields 2e-15 X]
    set split [soloseed::power::split_energy power_stage $edge_fields $split_leakage $start $final 0.2e-9 2e-15 X]
    misses [list [list VIN [dict get $split VIN] [expr {[dict get $plain VIN] - 0.5e-9 * 0.9e-9 / 1e-12}] 1e-9] \
        [list VOUT [dict get $split VOUT] [expr {[dict get $plain VOUT] - 2e-9 * 0.9e-9 / 1e-12}] 1e-9]]
} -result {}

test split-energy-reversed {a falling input takes the difference the other way} -body {
    define_stage $build
    set start [soloseed::power::find_state power_stage {A 1} {}]
    set final [soloseed::power::find_state power_stage {A 0} {}]
    set plain [soloseed::power::edge_energy power_stage $edge_fields]
    set split [soloseed::power::split_energy power_stage $edge_fields $split_leakage $start $final 0.2e-9]
    misses [list [list VOUT [dict get $split VOUT] [expr {[dict get $plain VOUT] + 2e-9 * 0.9e-9 / 1e-12}] 1e-9]]
} -result {}

test split-energy-same-state {an edge that ends in its starting state's current gives the plain energy} -body {
    define_stage $build
    set state [soloseed::power::find_state power_stage {A 1} {}]
    expr {[soloseed::power::split_energy power_stage $edge_fields $split_leakage $state $state 0.2e-9]
        eq [soloseed::power::edge_energy power_stage $edge_fields]}
} -result 1

test split-energy-short-window {a window that closes before the 50% crossing fails} -body {
    define_stage $build
    set state [soloseed::power::find_state power_stage {A 1} {}]
    soloseed::power::split_energy power_stage $edge_fields $split_leakage $state $state 2.1e-9
} -returnCodes error -result {power_stage: the energy window of 1e-9 s closes before the input's 50% crossing}

test split-energy-missing-state {a state without leakage fails} -body {
    define_stage $build
    set start [soloseed::power::find_state power_stage {A 0} {}]
    set final [soloseed::power::find_state power_stage {A 1} {}]
    soloseed::power::split_energy power_stage $edge_fields [lrange $split_leakage 0 0] $start $final 0.2e-9
} -returnCodes error -result {power_stage: no leakage of state 'A', which an edge starts or ends in}

test split-energy-garbled {a state's leakage that is not a number fails} -body {
    define_stage $build
    set start [soloseed::power::find_state power_stage {A 0} {}]
    set final [soloseed::power::find_state power_stage {A 1} {}]
    soloseed::power::split_energy power_stage $edge_fields {{when !A values {VIN 1.0 VOUT 2.0}} {when A values {VIN 1.5 VOUT 4x}}} \
        $start $final 0.2e-9
} -returnCodes error -result {power_stage: the leakage of state 'A' has no value of VOUT}

# the states that each edge starts and ends in, as the decks drive them
proc edge_whens {cell pair} {
    lmap state $pair {soloseed::power::state_when $cell $state}
}

test edge-states-arc {edge a of an arc raises its input and edge b lowers it} -body {
    define_stage $build
    set arc [lindex [soloseed::cell_get power_stage arcs] 0]
    lmap edge {a b} {edge_whens power_stage [soloseed::power::arc_edge_states power_stage $arc $edge]}
} -result {{!A A} {A !A}}

test edge-states-latch {the latch's clock edges, enable edges and closed data edges start and end where their decks do} -body {
    define_latch $build {storage {s s_n}}
    soloseed::define_arc power_latch -from SLEEP_B -to Q -sense non_unate -type rising_edge -index_1 {0.01 0.02} -index_2 {0.001 0.002}
    set arc [lindex [soloseed::cell_get power_latch arcs] 0]
    set found [lmap edge {a b} {edge_whens power_latch [soloseed::power::arc_edge_states power_latch $arc $edge]}]
    foreach state [soloseed::power::input_states power_latch] {
        foreach edge {a b} {
            lappend found [edge_whens power_latch [soloseed::power::input_edge_states power_latch $state $edge]]
        }
    }
    set found
} -result {{D&!SLEEP_B&!Q D&SLEEP_B&Q} {!D&!SLEEP_B&Q !D&SLEEP_B&!Q} {D&!SLEEP_B&Q D&SLEEP_B&Q} {D&SLEEP_B&Q D&!SLEEP_B&Q} {!D&!SLEEP_B&!Q !D&SLEEP_B&!Q} {!D&SLEEP_B&!Q !D&!SLEEP_B&!Q} {!D&!SLEEP_B&!Q D&!SLEEP_B&!Q} {D&!SLEEP_B&Q !D&!SLEEP_B&Q}}

test find-state-unknown {input values that are no state of the cell fail} -body {
    define_stage $build
    soloseed::power::find_state power_stage {A 1 B 0} {}
} -returnCodes error -result {power_stage: no leakage state has inputs A 1 B 0 and held value ''}

cleanupTests
