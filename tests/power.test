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

# the six cells of the specification, the KAPWR isolation buffer and the tap level shifter from LOWLVPWR,
# one of each arrangement of power pins; the other isolation cells of the family have the pins of
# lpflow_inputiso1p_1, and the other tap level shifters those of the one of their kind defined here
set lpflow_cells {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 sky130_fd_sc_hd__lpflow_isobufsrckapwr_16
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1}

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
    foreach cell $::lpflow_cells {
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
} -result {{sky130_fd_sc_hd__lpflow_inputiso1p_1 1 1} {sky130_fd_sc_hd__lpflow_isobufsrc_8 1 1} {sky130_fd_sc_hd__lpflow_inputisolatch_1 1 1} {sky130_fd_sc_hd__lpflow_clkbufkapwr_2 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 1 1} {sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 1 1} {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 1 1}}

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

test input-states {isolation cells have two states, the latch three, buffer and level shifters none, with each enable's sense} -body {
    setup_lpflow
    lmap cell $::soloseed::cell_order {
        list [string map {sky130_fd_sc_hd__lpflow_ {}} $cell] \
            [lmap state [soloseed::power::input_states $cell] {list [dict get $state pin] [dict get $state when]}]
    }
} -result {{inputiso1p_1 {{A SLEEP} {SLEEP A}}} {isobufsrc_8 {{A SLEEP} {SLEEP !A}}} {inputisolatch_1 {{SLEEP_B D&Q} {SLEEP_B !D&!Q} {D !SLEEP_B}}} {clkbufkapwr_2 {}} {lsbuf_lh_isowell_4 {}} {lsbuf_lh_hl_isowell_tap_1 {}} {inputiso0n_1 {{A !SLEEP_B} {SLEEP_B !A}}} {inputiso0p_1 {{A SLEEP} {SLEEP !A}}} {inputiso1n_1 {{A !SLEEP_B} {SLEEP_B A}}} {isobufsrc_1 {{A SLEEP} {SLEEP !A}}} {isobufsrc_2 {{A SLEEP} {SLEEP !A}}} {isobufsrc_4 {{A SLEEP} {SLEEP !A}}} {isobufsrc_16 {{A SLEEP} {SLEEP !A}}} {isobufsrckapwr_16 {{A SLEEP} {SLEEP !A}}} {lsbuf_lh_isowell_tap_1 {}} {lsbuf_lh_isowell_tap_2 {}} {lsbuf_lh_isowell_tap_4 {}} {lsbuf_lh_hl_isowell_tap_2 {}} {lsbuf_lh_hl_isowell_tap_4 {}}}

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

cleanupTests
