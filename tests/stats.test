package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory stats_build[pid]]
set small [file join $cases stats_small]
set nominal [file join $cases stats_nominal.lib]
set netlist [file join $cases stats_lsbuf.v]
set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a run folder holding the small case with its texts changed
proc changed_run {name {samples_map {}} {run_map {}}} {
    set folder [file join $::build $name]
    soloseed::write_text [file join $folder samples.csv] \
        [string map $samples_map [soloseed::read_text [file join $::small samples.csv]]]
    soloseed::write_text [file join $folder run.txt] \
        [string map $run_map [soloseed::read_text [file join $::small run.txt]]]
    return $folder
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# seeds 1 to 4 at steps -1, 0, 1 and 2 of 0.1 ps times the column number, so the
# sigma of column k is 0.1 ps times k times sqrt(5/3)
proc pattern_samples {folder slews loads} {
    set columns {}
    foreach slew $slews {
        foreach load $loads {
            foreach figure {cell_rise cell_fall rise_transition fall_transition} {
                lappend columns A-X/$slew/$load/$figure
            }
        }
    }
    set lines [list [join [concat {seed lane status reason} $columns] ,]]
    foreach seed {0 1 2 3 4} step {0 -1 0 1 2} {
        set fields [list $seed lane1 ok {""}]
        set number 0
        foreach column $columns {
            incr number
            lappend fields [format %.9g [expr {0.2 + 0.0001 * $number * $step}]]
        }
        lappend lines [join $fields ,]
    }
    soloseed::write_text [file join $folder samples.csv] "[join $lines \n]\n"
    soloseed::stats::read_samples [file join $folder samples.csv]
}

proc pattern_sigma {number} {
    expr {0.0001 * $number * sqrt(5.0 / 3.0)}
}

proc sigma_library {name} {
    set samples [pattern_samples [file join $::build $name $::cell] {0.01 0.2 1.5} {0.0005 0.03 0.128184}]
    set path [file join $::build $name.lib]
    soloseed::write_sigma_liberty $::nominal $path [soloseed::stats::sigma_tables $samples]
    return $path
}

proc reported_sigma {report} {
    regexp -line {^\s*(\S+)\s+sigma\s*$} $report -> sigma
    return $sigma
}

# statistics

test summary-hand {mean and sigma with n - 1 of four exact values} -body {
    soloseed::stats::summary {1.0 2.0 4.0 7.0}
} -result [dict create count 4 mean 3.5 sigma [expr {sqrt(7.0)}] \
    lower [expr {3.5 - 3 * sqrt(7.0)}] upper [expr {3.5 + 3 * sqrt(7.0)}]]

test summary-orders {five delays in ns give mean 0.124 and sigma sqrt(5e-6) in either order} -body {
    set values {0.123 0.125 0.121 0.127 0.124}
    set forward [soloseed::stats::summary $values]
    set backward [soloseed::stats::summary [lreverse $values]]
    list [dict get $forward count] [near [dict get $forward mean] 0.124 1e-12] \
        [near [dict get $forward sigma] 0.00223606797749979 1e-12] \
        [near [dict get $forward upper] [expr {0.124 + 3 * 0.00223606797749979}] 1e-12] \
        [near [dict get $forward sigma] [dict get $backward sigma] 1e-15] \
        [near [dict get $forward mean] [dict get $backward mean] 1e-15]
} -result {5 1 1 1 1 1}

test summary-one {one good value has no sigma} -body {
    failure {soloseed::stats::summary {0.124}}
} -result {statistics need at least two values, got 1}

test summary-none {no good value has no sigma} -body {
    failure {soloseed::stats::summary {}}
} -result {statistics need at least two values, got 0}

test summary-text {a value that is not a number fails} -body {
    failure {soloseed::stats::summary {0.124 nan 0.125}}
} -result {statistics: 'nan' is not a number}

# samples and run files

test samples-read {columns, seeds in file order, and a reason with a comma and doubled quotes} -body {
    set samples [soloseed::stats::read_samples [file join $small samples.csv]]
    list [llength [dict get $samples columns]] [dict keys [dict get $samples samples]] \
        [dict get $samples samples 3 reason] [dict get $samples samples 3 line] \
        [lindex [dict get $samples samples 0 values] 4]
} -result {8 {0 1 5 2 6 3 7 4} {measure "cell_fall" found no crossing, edge b} 7 1.41901}

test samples-garbled {an unquoted reason is a garbled line} -body {
    failure {soloseed::stats::read_samples [file join $cases stats_garbled.csv]}
} -match glob -result {*stats_garbled.csv:4: garbled line: 2,lane1,failed,measure "cell_fall"*}

test samples-width {a sample short of a value fails at its line} -body {
    set folder [changed_run width [list ",0.5469\n" "\n"]]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*width/samples.csv:9: seed 4 has 7 values for 8 columns}

test samples-status {an unknown status fails} -body {
    set folder [changed_run status {timed_out killed}]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*status/samples.csv:6: unknown status 'killed' of seed 6}

test samples-text {an ok sample that holds no number fails} -body {
    set folder [changed_run text {0.1022 0.10x22}]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*text/samples.csv:8: seed 7 is ok but holds '0.10x22', not a number}

test samples-empty {an ok sample with an empty value fails} -body {
    set folder [changed_run empty {,0.1022, ,,}]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*empty/samples.csv:8: seed 7 is ok but holds '', not a number}

test samples-duplicate {a seed given twice fails} -body {
    set folder [changed_run duplicate {7,lane2 5,lane2}]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*duplicate/samples.csv:8: seed 5 is already given at line 4}

test samples-header {a column that is no ARC/SLEW/LOAD/FIGURE fails at line 1} -body {
    set folder [changed_run header {/0.0005/cell_fall, /0.0005/cell_delay,}]
    failure {soloseed::stats::read_samples [file join $folder samples.csv]}
} -match glob -result {*header/samples.csv:1: column 'A-X/0.01/0.0005/cell_delay' is not ARC/SLEW/LOAD/FIGURE}

test samples-missing {a missing file fails naming it} -body {
    failure {soloseed::stats::read_samples [file join $build absent samples.csv]}
} -match glob -result {cannot read */absent/samples.csv}

test run-read {keys and values of run.txt, more than the required ones kept} -body {
    set run [soloseed::stats::read_run [file join $small run.txt]]
    list [dict get $run cell] [dict get $run samples] [dict get $run first_seed] [dict get $run lanes] \
        [dict get $run processes] [dict get $run seconds]
} -result {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 7 1 2 3 41.5}

test run-garbled {a key without a value fails at its line} -body {
    set folder [changed_run run_garbled {} [list "lanes 2" lanes]]
    failure {soloseed::stats::read_run [file join $folder run.txt]}
} -match glob -result {*run_garbled/run.txt:5: garbled line: lanes}

test run-missing {a run without first_seed fails} -body {
    set folder [changed_run run_missing {} {first_seed 1 first_sample 1}]
    failure {soloseed::stats::read_run [file join $folder run.txt]}
} -match glob -result {*run_missing/run.txt: no first_seed}

test run-twice {a key given twice fails} -body {
    set folder [changed_run run_twice {} [list "processes 3" "processes 3\nlanes 4"]]
    failure {soloseed::stats::read_run [file join $folder run.txt]}
} -match glob -result {*run_twice/run.txt:7: lanes is given twice}

# report

test report-small {the hand-written run: header, accounting, hand statistics in ps and the failed seeds} -body {
    set report [file join $build report.txt]
    soloseed::write_mc_report $report -run $small
    set text [soloseed::read_text $report]
    set lines [split $text \n]
    list [lsearch -inline -glob $lines "  cell *"] [lsearch -inline -glob $lines "  samples *"] \
        [lsearch -inline -glob $lines "  processes *"] \
        [lrange [lsearch -all -inline -regexp $lines {^  (ok|failed|timed_out|total) }] 0 end] \
        [lsearch -inline -glob $lines "per-device draws*"] \
        [regexp -all -inline {\S+} [lsearch -inline -glob $lines "*0.01 *cell_rise *"]] \
        [lrange $lines end-2 end-1]
} -result [list "  cell         sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1" \
    "  samples      7 (seeds 1 to 7), and sample 0 with mismatch off" "  processes    3" \
    [list "  ok           6" "  failed       1" "  timed_out    1" "  total        8 = 7 samples + sample 0"] \
    "per-device draws were not logged, because stock ngspice 45 has no draw log" \
    {A-X 0.01 0.0005 cell_rise 5 124.0000 2.2361 117.2918 130.7082 123.5610} \
    [list "  seed 3, lane1, failed: measure \"cell_fall\" found no crossing, edge b" \
        "  seed 6, lane2, timed_out: no sample within 300 s"]]

test report-missing-seed {seed 4 missing and seed 8 outside the run fails} -body {
    set folder [changed_run missing_seed {4,lane1 8,lane1}]
    failure {soloseed::write_mc_report [file join $build missing_seed.txt] -run $folder}
} -match glob -result {*missing_seed/samples.csv: seed 4 is missing (run of seeds 1 to 7 and sample 0)}

test report-missing-nominal {sample 0 missing fails} -body {
    set folder [changed_run missing_nominal {0,lane1 8,lane1}]
    failure {soloseed::write_mc_report [file join $build missing_nominal.txt] -run $folder}
} -match glob -result {*missing_nominal/samples.csv: seed 0 is missing (run of seeds 1 to 7 and sample 0)}

test report-counts {eight lines for a run of eight samples and sample 0 do not add up} -body {
    set folder [changed_run counts {} [list "samples 7" "samples 8"]]
    failure {soloseed::write_mc_report [file join $build counts.txt] -run $folder}
} -match glob -result {*counts/samples.csv: ok 6, failed 1 and timed_out 1 add up to 8, not 9 (8 samples and sample 0)}

test report-few-good {a point with one good sample fails} -body {
    set map {}
    foreach seed {1 5 2 4} {
        set line [lsearch -inline -glob [split [soloseed::read_text [file join $small samples.csv]] \n] "$seed,*"]
        lappend map $line "[join [lrange [split $line ,] 0 1] ,],failed,\"no crossing\",,,,,,,,"
    }
    set folder [changed_run few_good $map]
    failure {soloseed::write_mc_report [file join $build few_good.txt] -run $folder}
} -match glob -result {*few_good/samples.csv: A-X/0.01/0.0005/cell_rise: statistics need at least two values, got 1}

test report-option {the run folder must be given} -body {
    failure {soloseed::write_mc_report [file join $build none.txt]}
} -result {write_mc_report: missing option -run}

# sigma tables and library

test sigma-tables {sigma by slew and load of each figure, keyed by the cell of the run folder} -body {
    set samples [pattern_samples [file join $build tables $cell] {0.01 0.2 1.5} {0.0005 0.03 0.128184}]
    set sigmas [soloseed::stats::sigma_tables $samples]
    set arc [dict get $sigmas [list $cell A X]]
    list [dict keys $sigmas] [dict get $arc index_1] [dict get $arc index_2] \
        [near [lindex [dict get $arc tables cell_rise] 0 0] [pattern_sigma 1] 1e-12] \
        [near [lindex [dict get $arc tables fall_transition] 2 1] [pattern_sigma 32] 1e-12] \
        [near [lindex [dict get $arc tables cell_fall] 1 2] [pattern_sigma 22] 1e-12]
} -result [list [list [list $cell A X]] {0.01 0.2 1.5} {0.0005 0.03 0.128184} 1 1 1]

test sigma-tables-gap {a grid with a point missing fails} -body {
    failure {soloseed::stats::sigma_tables [soloseed::stats::read_samples [file join $small samples.csv]]}
} -match glob -result {arc stats_small A X: no cell_fall at slew 0.01 and load 0.128184}

test sigma-liberty-text {tables and the 3 by 3 template are added and no nominal line changes} -body {
    set path [sigma_library added]
    set text [soloseed::read_text $path]
    catch {exec diff $nominal $path} differences
    list [llength [lsearch -all -regexp [split $differences \n] {^[<-]}]] \
        [llength [lsearch -all -regexp [split $differences \n] {^>}]] \
        [regexp -all {lu_table_template \("del_1_3_3"\)} $text] \
        [regexp -all {sigma_type : early_and_late;} $text] \
        [regexp -all {index_1 \("0.01, 0.2, 1.5"\);\n\s*index_2 \("0.0005, 0.03, 0.128184"\);} $text] \
        [regexp {fall_transition \("del_1_5_4"\) \{[^\}]*\}\n\s*ocv_sigma_cell_rise \("del_1_3_3"\) \{} $text] \
        [regexp {ocv_sigma_fall_transition[^\}]*\}\n            \}\n        \}\n    \}\n\}\n$} $text]
} -result {0 38 1 4 4 1 1}

test sigma-liberty-reads {the sigma library parses, with the sigma of column 1 at the first point} -body {
    set path [sigma_library parsed]
    set library [soloseed::liberty::read_library $path]
    set tables [dict get [lindex [dict get $library cells $cell pins X arcs] 0] tables]
    list [lsort [dict keys $tables]] [lindex [dict get $tables ocv_sigma_cell_rise values] 0 0] \
        [dict get $library templates del_1_3_3]
} -result {{cell_fall cell_rise fall_transition ocv_sigma_cell_fall ocv_sigma_cell_rise ocv_sigma_fall_transition ocv_sigma_rise_transition rise_transition} 0.0001291 {input_net_transition total_output_net_capacitance}}

test sigma-liberty-template {a library that holds the 3 by 3 template keeps its own} -body {
    set source [file join $build with_template.lib]
    soloseed::write_text $source [string map [list "    cell (" "    lu_table_template (\"del_1_3_3\") \{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    \}
    cell ("] [soloseed::read_text $nominal]]
    set samples [pattern_samples [file join $build template $cell] {0.01 0.2 1.5} {0.0005 0.03 0.128184}]
    set path [file join $build template.lib]
    soloseed::write_sigma_liberty $source $path [soloseed::stats::sigma_tables $samples]
    regexp -all {lu_table_template \("del_1_3_3"\)} [soloseed::read_text $path]
} -result 1

test sigma-liberty-subset {sigmas off the first, middle and last index fail} -body {
    set samples [pattern_samples [file join $build off $cell] {0.01 0.05 1.5} {0.0005 0.03 0.128184}]
    failure {soloseed::write_sigma_liberty $nominal [file join $build off.lib] [soloseed::stats::sigma_tables $samples]}
} -match glob -result {*stats_nominal.lib:43: sigma index_1 0.01 0.05 1.5 is not the subset 0.01 0.2 1.5 of cell_rise}

test sigma-liberty-twice {a timing group that holds sigma tables already fails} -body {
    set path [sigma_library once]
    set samples [pattern_samples [file join $build twice $cell] {0.01 0.2 1.5} {0.0005 0.03 0.128184}]
    failure {soloseed::write_sigma_liberty $path [file join $build twice.lib] [soloseed::stats::sigma_tables $samples]}
} -match glob -result {*once.lib:*: the timing group holds ocv_sigma_cell_rise already}

test sigma-liberty-arc {sigmas of an arc the cell lacks fail} -body {
    failure {soloseed::write_sigma_liberty $nominal [file join $build arc.lib] \
        [dict create [list $cell B X] [dict create index_1 {} index_2 {} tables {}]]}
} -match glob -result {*stats_nominal.lib: cell * has 0 delay timing groups from B to X}

# OpenSTA with POCV

test pocv-rise {OpenSTA reads the sigma library without a warning and adds three sigma to the rising delay} -body {
    set path [sigma_library rise]
    set report [soloseed::stats::sta_pocv $path $netlist stats_lsbuf in out -slew 0.01 -load 0.0005 \
        -folder [file join $build pocv_rise]]
    regexp -line {^\s*\S+\s+(\S+)\s+\S+ \^ shifter/X} $report -> delay
    list [near [reported_sigma $report] 0.0001291 1e-6] [near $delay [expr {0.128855 + 3 * 0.0001291}] 2e-6]
} -result {1 1}

test pocv-fall {the falling path takes the cell_fall sigma, column 2} -body {
    set path [sigma_library fall]
    set report [soloseed::stats::sta_pocv $path $netlist stats_lsbuf in out -slew 0.01 -load 0.0005 -edge fall \
        -folder [file join $build pocv_fall]]
    near [reported_sigma $report] [pattern_sigma 2] 1e-6
} -result 1

test pocv-nominal {the nominal library shows no sigma, which fails} -body {
    failure {soloseed::stats::sta_pocv $nominal $netlist stats_lsbuf in out -slew 0.01 -load 0.0005 \
        -folder [file join $build pocv_nominal]}
} -match glob -result {OpenSTA on *stats_nominal.lib: the path from in to out shows no sigma}

test pocv-warning {a sigma table on an unknown template is a warning, which fails} -body {
    set path [sigma_library warned]
    soloseed::write_text $path [string map {{ocv_sigma_cell_rise ("del_1_3_3")} {ocv_sigma_cell_rise ("del_1_9_9")}} \
        [soloseed::read_text $path]]
    failure {soloseed::stats::sta_pocv $path $netlist stats_lsbuf in out -slew 0.01 -load 0.0005 \
        -folder [file join $build pocv_warned]}
} -match glob -result {OpenSTA on *warned.lib: Warning*table template del_1_9_9 not found.}

cleanupTests
