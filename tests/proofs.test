package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory proofs_build[pid]]
set columns {A-X/0.01/0.0005/cell_rise A-X/0.01/0.0005/cell_fall}
set unit 1e-9

proc found {rise fall} {
    dict create A-X/0.01/0.0005/cell_rise $rise A-X/0.01/0.0005/cell_fall $fall
}

# reproduction
test reproduce-limit {a rerun just past 0.1 ps in either direction fails, just inside passes} -body {
    lmap value {0.1230999 0.1229001 0.1231001 0.1228999} {
        llength [lindex [soloseed::reproduction::compare $columns {0.1230 0.1010} [found $value 0.1010] $unit] 1]
    }
} -result {0 0 1 1}

test reproduce-worst {the worst of unequal differences is picked in both orders} -body {
    set first [lindex [soloseed::reproduction::compare $columns {0.1230 0.1010} [found 0.12302 0.10105] $unit] 0]
    set second [lindex [soloseed::reproduction::compare $columns {0.1230 0.1010} [found 0.12305 0.10102] $unit] 0]
    list [dict get $first column] [format %.3f [dict get $first ps]] [dict get $second column] [format %.3f [dict get $second ps]]
} -result {A-X/0.01/0.0005/cell_fall 0.050 A-X/0.01/0.0005/cell_rise 0.050}

test reproduce-missing {a rerun without one of the lane's figures fails} -body {
    soloseed::reproduction::compare $columns {0.1230 0.1010} [dict create A-X/0.01/0.0005/cell_rise 0.1230] $unit
} -returnCodes error -result {no rerun value for A-X/0.01/0.0005/cell_fall}

test reproduce-garbled {a figure that is no number fails} -body {
    soloseed::reproduction::compare $columns {0.1230 fast} [found 0.1230 0.1010] $unit
} -returnCodes error -result {A-X/0.01/0.0005/cell_fall: 'fast' against '0.1010' is no pair of numbers}

test reproduce-missing-seed {a seed that the samples file lacks, or that failed in the lanes, fails} -body {
    set samples [soloseed::stats::read_samples [file join $cases stats_small samples.csv]]
    list [catch {soloseed::reproduction::lane_values $samples 77} message] [string match "seed 77 is not in *" $message]
} -result {1 1}

test reproduce-library {sample 0's columns are read from the written library at their grid points} -body {
    set written [soloseed::liberty::read_library [file join $cases stats_nominal.lib]]
    soloseed::reproduction::library_values $written sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 {A-X/0.01/0.0005/cell_rise A-X/0.05/0.0005/cell_rise}
} -result {A-X/0.01/0.0005/cell_rise 0.128855 A-X/0.05/0.0005/cell_rise 0.131735}

test reproduce-library-off-grid {a column off the library's grid fails} -body {
    set written [soloseed::liberty::read_library [file join $cases stats_nominal.lib]]
    soloseed::reproduction::library_values $written sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 {A-X/0.02/0.0005/cell_rise}
} -returnCodes error -match glob -result {*has no grid point at 0.02, 0.0005}

test rerun-seeds {first and last seed of every lane and the first seed of every restarted process} -body {
    set lanes {{name lane1 seeds {1 2 3 4}} {name lane2 seeds {5 6 7 8}}}
    set records {}
    foreach {seed lane process} {0 lane1 1 1 lane1 1 2 lane1 1 5 lane2 1 6 lane2 1 7 lane2 2 8 lane2 2 3 lane1 2 4 lane1 3} {
        lappend records [dict create seed $seed lane $lane process $process]
    }
    soloseed::mc::rerun_seeds $lanes $records
} -result {1 3 4 5 7 8}

# sigma agreement
proc sigma_row {lane reference} {
    list [dict create A-X/1/2/cell_rise $lane] [dict create A-X/1/2/cell_rise $reference]
}

test agree-limit {a difference just past the figure in either direction fails, just inside passes} -body {
    lmap lane {0.0109999 0.0090001 0.0110001 0.0089999} {
        llength [lindex [soloseed::agreement::compare {*}[sigma_row $lane 0.010] {cell_rise 1.0} $unit] 1]
    }
} -result {0 0 1 1}

test agree-collapsed {a collapsed lane sigma fails} -body {
    llength [lindex [soloseed::agreement::compare {*}[sigma_row 0.0 0.004] {cell_rise 3.0} $unit] 1]
} -result 1

test agree-no-figure {a figure without an agreement figure fails} -body {
    soloseed::agreement::compare {*}[sigma_row 0.01 0.01] {cell_fall 1.0} $unit
} -returnCodes error -result {no agreement figure is given for cell_rise}

test agree-missing-lane {a reference column the lanes lack fails} -body {
    soloseed::agreement::compare [dict create] [dict create A-X/1/2/cell_rise 0.01] {cell_rise 1.0} $unit
} -returnCodes error -result {the lanes have no sigma for A-X/1/2/cell_rise}

test agree-sigmas {sigma over the ok samples other than sample 0, with n - 1} -body {
    set samples [soloseed::stats::read_samples [file join $cases stats_small samples.csv]]
    format %.6g [lindex [dict get [soloseed::agreement::sigmas $samples] A-X/0.01/0.0005/cell_rise]]
} -result 0.00223607

test agree-missing-reference {a missing reference file fails} -body {
    soloseed::stats::read_samples [file join $cases no_reference.csv]
} -returnCodes error -match glob -result {cannot read *no_reference.csv}

cleanupTests
