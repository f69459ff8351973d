package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

testConstraint knownMiss 0

set cases [file join $root tests cases]
set build [file normalize [makeDirectory power_check_build[pid]]]
source [file join $cases power_standin.tcl]

proc passes {rows} {
    lmap row $rows {dict get $row pass}
}

# within
test within-share {2% either side of the simulated value passes, just past it fails} -body {
    lmap written {1.0199 0.9801 1.0201 0.9799} {soloseed::power_check::within $written 1.0 0.02 0.0005}
} -result {1 1 0 0}

test within-floor {under the floor the floor counts} -body {
    lmap written {0.00049 -0.00049 0.00051 -0.00051} {soloseed::power_check::within $written 0.0 0.02 0.0005}
} -result {1 1 0 0}

# energy rows, in pJ at the middle grid point, whose floor of 0.5 fJ is 0.0005 pJ
proc energy_group {rail value} {
    dict create related_pg_pin $rail tables [dict create \
        rise_power [dict create values [list {0 0} [list 0 $value]]] fall_power [dict create values [list {0 0} [list 0 $value]]]]
}

proc energy_passes {written simulated} {
    define_stage $::build
    set rows [soloseed::power_check::energy_rows power_stage {kind energy row 1 column 1} [list [energy_group VOUT $written]] \
        [dict create rise [list VOUT $simulated] fall [list VOUT $simulated]] A-X]
    passes $rows
}

test energy-share {2% of 0.1 pJ either side passes, just past it fails, on both edges} -body {
    lmap written {0.1019 0.0981 0.1021 0.0979} {energy_passes $written 0.1}
} -result {{1 1} {1 1} {0 0} {0 0}}

test energy-floor {0.5 fJ either side of 0.01 pJ passes, just past it fails} -body {
    lmap written {0.01049 0.00951 0.01051 0.00949} {energy_passes $written 0.01}
} -result {{1 1} {1 1} {0 0} {0 0}}

test energy-input-row {an input group's table is read by row alone} -body {
    define_stage $build
    set group [dict create related_pg_pin VOUT tables [dict create \
        rise_power [dict create values {0 0.05 0}] fall_power [dict create values {0 0.0498 0}]]]
    passes [soloseed::power_check::energy_rows power_stage {kind input row 1} [list $group] {rise {VOUT 0.05} fall {VOUT 0.052}} "input A"]
} -result {1 0}

test energy-missing-group {a power pin without its internal_power group fails} -body {
    define_stage $build
    soloseed::power_check::energy_rows power_stage {kind energy row 1 column 1} [list [energy_group VIN 0.1]] \
        {rise {VIN 0.1 VOUT 0.1} fall {VIN 0.1 VOUT 0.1}} A-X
} -returnCodes error -result {no internal_power group of VOUT}

test energy-missing-table {a group without fall_power fails} -body {
    define_stage $build
    set group [energy_group VOUT 0.1]
    dict unset group tables fall_power
    soloseed::power_check::energy_rows power_stage {kind energy row 1 column 1} [list $group] {rise {VOUT 0.1} fall {VOUT 0.1}} A-X
} -returnCodes error -result {internal_power of VOUT has no fall_power}

test energy-garbled {a value that is not a number fails with its place} -body {
    define_stage $build
    soloseed::power_check::energy_rows power_stage {kind energy row 1 column 1} [list [energy_group VOUT 0.1x]] \
        {rise {VOUT 0.1} fall {VOUT 0.1}} A-X
} -returnCodes error -result {internal_power of VOUT has no rise_power value at row 1, column 1}

test energy-short-table {a table without the grid point fails} -body {
    define_stage $build
    soloseed::power_check::energy_rows power_stage {kind energy row 2 column 1} [list [energy_group VOUT 0.1]] \
        {rise {VOUT 0.1} fall {VOUT 0.1}} A-X
} -returnCodes error -result {internal_power of VOUT has no rise_power value at row 2, column 1}

# leakage rows: the state's currents give VIN's power at 1.2 V, in nW, whose floor of 0.0005 pW is 5e-7 nW
proc leakage_passes {written simulated} {
    define_stage $::build
    set fields [dict create i_VIN [expr {-$simulated * 1e-9 / 1.2}] i_VOUT [expr {-2.0 * 1e-9 / 1.8}] i_VPB 0.0]
    set groups [list [dict create when !A related_pg_pin VIN value $written] [dict create when !A related_pg_pin VOUT value 2.0]]
    passes [soloseed::power_check::leakage_rows power_stage {when !A} $groups $fields]
}

test leakage-share {10% of 1 nW either side passes, just past it fails} -body {
    lmap written {1.099 0.901 1.101 0.899} {leakage_passes $written 1.0}
} -result {{1 1} {1 1} {0 1} {0 1}}

test leakage-floor {0.0005 pW either side of 0.002 pW passes, just past it fails} -body {
    lmap written {2.49e-6 1.51e-6 2.51e-6 1.49e-6} {leakage_passes $written 2e-6}
} -result {{1 1} {1 1} {0 1} {0 1}}

# 0.002 pW lies below the smallest power-pin value written above 1 fW, 0.0021 pW, and 0.23 pW in the range at tt
test leakage-halved {a halved or doubled current fails across the measured range} -body {
    lmap simulated {2e-6 3e-5 2.3e-4} {
        list [leakage_passes [expr {$simulated / 2}] $simulated] [leakage_passes [expr {$simulated * 2}] $simulated]
    }
} -result {{{0 1} {0 1}} {{0 1} {0 1}} {{0 1} {0 1}}}

test leakage-nwell {VPB's charge counts at 1.5 V under VOUT} -body {
    define_stage $build
    set fields [dict create i_VIN [expr {-1e-9 / 1.2}] i_VOUT [expr {-2.0 * 1e-9 / 1.8}] \
        i_VPB [expr {-0.75 * 1e-9 / 1.5}]]
    set groups [list [dict create when !A related_pg_pin VIN value 1.0] [dict create when !A related_pg_pin VOUT value 2.75]]
    set rows [soloseed::power_check::leakage_rows power_stage {when !A} $groups $fields]
    list [passes $rows] [format %.6g [dict get [lindex $rows 1] simulated]]
} -result {{1 1} 2.75}

test leakage-missing-current {a state without a source's current fails} -body {
    define_stage $build
    soloseed::power_check::leakage_rows power_stage {when !A} \
        {{when !A related_pg_pin VIN value 1.0} {when !A related_pg_pin VOUT value 2.0}} {i_VIN -1e-9 i_VOUT -1e-9}
} -returnCodes error -result {power_stage: the leakage state has no current of VPB}

test leakage-garbled-current {a current that is not a number fails} -body {
    define_stage $build
    soloseed::power_check::leakage_rows power_stage {when !A} \
        {{when !A related_pg_pin VIN value 1.0} {when !A related_pg_pin VOUT value 2.0}} {i_VIN -1e-9 i_VOUT -1e-9x i_VPB 0}
} -returnCodes error -result {power_stage: the leakage state has no current of VOUT}

test leakage-missing-group {a power pin without a group in the state fails} -body {
    define_stage $build
    soloseed::power_check::leakage_rows power_stage {when !A} \
        {{when !A related_pg_pin VIN value 1.0} {when A related_pg_pin VOUT value 2.0}} {i_VIN -1e-9 i_VOUT -1e-9 i_VPB 0}
} -returnCodes error -result {power_stage: no leakage_power of VOUT when !A}

# slope rows between loads of 0.001 and 0.002 pF, a step of 0.001 pF at 1.8 V squared, 0.00324 pJ
proc slope_passes {raw growth} {
    define_stage $::build
    set arc [lindex [soloseed::cell_get power_stage arcs] 0]
    set step 0.00324
    set groups {}
    foreach rail {VIN VOUT} {
        lappend groups [dict create related_pg_pin $rail tables \
            [dict create rise_power [dict create values [list [list 0.0072 [expr {0.0072 + $growth * $step}]]]]]]
    }
    set low [dict create column 0 load 0.001 raw {rise {VIN 0.0072 VOUT 0.0389}}]
    set high [dict create column 1 load 0.002 raw [list rise [list VIN 0.0072 VOUT [expr {0.0389 + $raw * $step}]]]]
    passes [soloseed::power_check::slope_rows power_stage $arc $groups $low $high]
}

test slope-raw {the raw step within 5% of (C2 - C1) V squared passes, just past it fails} -body {
    lmap raw {1.049 0.951 1.051 0.949 0.5} {lindex [slope_passes $raw 0] 0}
} -result {1 1 0 0 0}

test slope-growth {written growth under 10% of the step passes on every pin, just past it fails} -body {
    lmap growth {0.099 -0.099 0.101 -0.101 0.5} {lrange [slope_passes 1.0 $growth] 1 end}
} -result {{1 1} {1 1} {0 0} {0 0} {0 0}}

# the smallest state
proc leakage_group {when rail value} {
    dict create when $when related_pg_pin $rail value $value
}

test smallest-both-orders {the smaller value is picked whichever comes first} -body {
    define_stage $build
    lmap groups [list [list [leakage_group !A VIN 1.0] [leakage_group A VIN 2.0]] \
            [list [leakage_group !A VIN 2.0] [leakage_group A VIN 1.0]] \
            [list [leakage_group A VOUT 1.0] [leakage_group !A VIN 2.0]] \
            [list [leakage_group A VOUT 2.0] [leakage_group !A VIN 1.0]]] {
        set group [soloseed::power_check::smallest_state power_stage $groups]
        list [dict get $group when] [dict get $group related_pg_pin]
    }
} -result {{!A VIN} {A VIN} {A VOUT} {!A VIN}}

test greatest-both-orders {with sense greatest the larger value is picked whichever comes first} -body {
    define_stage $build
    lmap groups [list [list [leakage_group !A VIN 1.0] [leakage_group A VIN 2.0]] \
            [list [leakage_group !A VIN 2.0] [leakage_group A VIN 1.0]] \
            [list [leakage_group A VOUT 1.0] [leakage_group !A VIN 2.0]] \
            [list [leakage_group A VOUT 2.0] [leakage_group !A VIN 1.0]]] {
        set group [soloseed::power_check::smallest_state power_stage $groups greatest]
        list [dict get $group when] [dict get $group related_pg_pin]
    }
} -result {{A VIN} {!A VIN} {!A VIN} {A VOUT}}

test greatest-skips-held {a state that needs a stored value is passed over, however large} -body {
    define_latch $build {storage {s s_n}}
    dict get [soloseed::power_check::smallest_state power_latch [list [leakage_group !D&!SLEEP_B&Q VPWR 9.0] \
        [leakage_group D&SLEEP_B&Q VPWR 2.0] [leakage_group !D&SLEEP_B&!Q VPWR 1.0]] greatest] when
} -result {D&SLEEP_B&Q}

test leakage-list {the written groups become one entry per state with each power pin's value} -body {
    soloseed::power_check::leakage_list [list [leakage_group !A VIN 1.0] [leakage_group !A VOUT 2.0] \
        [leakage_group A VIN 3.0] [leakage_group A VOUT 4.0]]
} -result {{when !A values {VIN 1.0 VOUT 2.0}} {when A values {VIN 3.0 VOUT 4.0}}}

# the state's operating point is solved to 1e-16 A, not ngspice's 1 pA, and the deck's tolerance comes back
test state-tolerance {the state's operating point has the leakage gmin and a current tolerance of 1e-16 A, restored after it} -body {
    define_stage $build
    set state [soloseed::power_check::leakage_state power_stage A]
    set lines [split [soloseed::power_check::state_text power_stage [dict create id 0 when A state $state]] \n]
    list [lsearch -all -inline $lines {option *}] [lsearch -all -inline $lines {op}] [lsearch -all -inline $lines {echo SOLOSEED_STATE *}]
} -result {{{option gmin=1e-15 abstol=1e-16} {option gmin=1e-12 abstol=1e-12}} op {{echo SOLOSEED_STATE point=0 edge=op level_X=$&v(X) i_VIN=$&vrail_VIN#branch i_VOUT=$&vrail_VOUT#branch i_VPB=$&vrail_VPB#branch}}}

test state-wrong-level {an output away from the state's value fails, and a state without the output's level fails} -body {
    define_stage $build
    set point [dict create id 0 when A state [soloseed::power_check::leakage_state power_stage A]]
    list [catch {soloseed::power_check::check_state power_stage $point {level_X 0.9}} one] $one \
        [catch {soloseed::power_check::check_state power_stage $point {}} two] $two \
        [soloseed::power_check::check_state power_stage $point {level_X 1.8}]
} -result {1 {power_stage: X is at 0.9 V in state A} 1 {power_stage: the leakage state A has no level of X} {}}

test smallest-skips-held {a state that needs a stored value is passed over, however small} -body {
    define_latch $build {storage {s s_n}}
    lmap groups [list [list [leakage_group !D&!SLEEP_B&Q VPWR 0.5] [leakage_group D&SLEEP_B&Q VPWR 2.0] [leakage_group !D&SLEEP_B&!Q VPWR 1.0]] \
            [list [leakage_group !D&SLEEP_B&!Q VPWR 2.0] [leakage_group D&SLEEP_B&Q VPWR 1.0] [leakage_group D&!SLEEP_B&!Q VPWR 0.5]]] {
        dict get [soloseed::power_check::smallest_state power_latch $groups] when
    }
} -result {!D&SLEEP_B&!Q D&SLEEP_B&Q}

test smallest-only-held {with only held states written there is no state to hold} -body {
    define_latch $build {storage {s s_n}}
    soloseed::power_check::smallest_state power_latch [list [leakage_group !D&!SLEEP_B&Q VPWR 0.5]]
} -returnCodes error -result {power_latch: no written leakage state needs no stored value}

test smallest-garbled {a value that is not a number fails} -body {
    define_stage $build
    soloseed::power_check::smallest_state power_stage [list [leakage_group !A VIN 1.0] [leakage_group A VIN 1.0x]]
} -returnCodes error -result {power_stage: leakage of VIN in A is '1.0x'}

test smallest-unknown-state {a when that is no state of the cell fails} -body {
    define_stage $build
    soloseed::power_check::smallest_state power_stage [list [leakage_group A&B VIN 1.0]]
} -returnCodes error -result {power_stage: leakage state 'A&B' is no state of the cell}

test points-missing-group {a written arc without internal_power fails before any simulation} -body {
    define_stage $build
    soloseed::power_check::cell_points power_stage [dict create leakage [list [leakage_group !A VIN 1.0]] outputs {} inputs {}]
} -returnCodes error -result {power_stage A-X: no internal_power group}

# check_power on the written stand-in: its smallest and its largest leakage state are held
test check-stage {the stand-in's library agrees with its second simulation in every figure} -body {
    set rows [soloseed::check_power [stage_library $build] -jobs 2 -build $build -sta false]
    list [llength $rows] [lsort -unique [passes $rows]] [lsort -unique [lmap row $rows {
        expr {[string match leakage* [dict get $row item]] ? [dict get $row item] : [continue]}
    }]]
} -match glob -result {11 1 {{leakage !A} {leakage A}}} -output *

proc stage_rise {path rail} {
    set cell [dict get [soloseed::liberty::read_library $path] cells power_stage]
    foreach group [dict get $cell pins X internal_power] {
        if {[dict get $group related_pg_pin] eq $rail} {
            return [dict get $group tables rise_power values]
        }
    }
}

# the last row of VOUT's rise_power holds the checked point, slew 0.02 and load 0.002
test check-doubled {one written energy doubled fails and is named} -body {
    set path [stage_library $build]
    lassign [lindex [stage_rise $path VOUT] 1] first checked
    set row [format {"%.6g, %.6g");} $first $checked]
    soloseed::check_power [planted $path doubled [list $row [format {"%.6g, %.6g");} $first [expr {2 * $checked}]]]] \
        -jobs 2 -build $build -sta false
} -returnCodes error -match glob -result {check_power: 1 figure(s) of */doubled.lib miss their bound} \
    -output "*soloseed: power power_stage A-X rise_power VOUT: 0.064* against 0.032*, MISSES*"

test check-garbled {a written energy that is not a number fails with its line before any simulation} -body {
    set path [stage_library $build]
    lassign [lindex [stage_rise $path VOUT] 1] first checked
    set row [format {"%.6g, %.6g");} $first $checked]
    file delete -force [file join $build power test_corner power_stage]
    set code [catch {soloseed::check_power [planted $path garbled [list $row [format {"%.6g, %.6gx");} $first $checked]]] \
        -jobs 2 -build $build -sta false} message]
    list $code $message [file exists [file join $build power test_corner power_stage]]
} -match glob -result [list 1 "*/garbled.lib:*: '0.032*x' is not a number" 0] -output *

test check-rails-swapped {VIN's and VOUT's energy groups written under each other fail on both pins} -body {
    set indent "                related_pg_pin : "
    set path [planted [stage_library $build] swapped [list "$indent\"VIN\";" "$indent\"VOUT\";" "$indent\"VOUT\";" "$indent\"VIN\";"]]
    soloseed::check_power $path -jobs 2 -build $build -sta false
} -returnCodes error -match glob -result {check_power: 2 figure(s) of */swapped.lib miss their bound} \
    -output "*A-X rise_power VIN: 0.032* against 0.0071*, MISSES*A-X rise_power VOUT: 0.0071* against 0.032*, MISSES*"

test check-state-swapped {VOUT's leakage written under the other state fails} -body {
    set indent "\n            related_pg_pin : \"VOUT\";"
    set path [planted [stage_library $build] state_swapped [list "when : \"!A\";$indent" "when : \"A\";$indent" \
        "when : \"A\";$indent" "when : \"!A\";$indent"]]
    soloseed::check_power $path -jobs 2 -build $build -sta false
} -returnCodes error -match glob -result {check_power: 1 figure(s) of */state_swapped.lib miss their bound} \
    -output "*power_stage leakage !A VOUT: 3.18 against 2.37, allowed difference 0.237, MISSES*"

cleanupTests
