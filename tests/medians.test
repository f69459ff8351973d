package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory medians_build[pid]]

proc table {name lines} {
    set path [file join $::build $name]
    soloseed::write_text $path "[join $lines \n]\n"
    return $path
}

proc small_lines {} {
    split [string trim [soloseed::read_text [file join $::cases medians_small.csv]]] \n
}

# by hand: cell_a 10, 5 and 0 percent; cell_b 5, 20, 10 and 15 percent, the constraint row left out
test medians-hand {per-cell and overall medians against hand values, odd and even counts} -body {
    soloseed::kit_medians [file join $cases medians_small.csv]
} -result {{cell_a 3 5.00} {cell_b 4 12.50} {all 7 10.00}}

test medians-order {the same rows in reverse order give the same medians} -body {
    set lines [small_lines]
    set path [table reversed.csv [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]]]
    soloseed::kit_medians $path
} -result {{cell_a 3 5.00} {cell_b 4 12.50} {all 7 10.00}}

test medians-two-runs {two tables give a column pair each, and a cell missing from one shows as -} -body {
    set path [table one_cell.csv [lrange [small_lines] 0 3]]
    soloseed::kit_medians [file join $cases medians_small.csv] $path
} -result {{cell_a 3 5.00 3 5.00} {cell_b 4 12.50 0 -} {all 7 10.00 3 5.00}}

test medians-missing {a missing table fails} -body {
    soloseed::kit_medians [file join $build nokit.csv]
} -returnCodes error -match glob -result {cannot read *nokit.csv}

test medians-garbled {a row that is no number fails with its line} -body {
    set lines [small_lines]
    lset lines 2 "cell_a,A-X,combinational,cell_fall,0 0,95,fast"
    soloseed::kit_medians [table garbled.csv $lines]
} -returnCodes error -match glob -result {*garbled.csv:3: garbled row *}

test medians-short-row {a row with a field missing fails} -body {
    set lines [small_lines]
    lset lines 1 "cell_a,A-X,combinational,cell_rise,110,100"
    soloseed::kit_medians [table short.csv $lines]
} -returnCodes error -match glob -result {*short.csv:2: garbled row *}

test medians-kit-zero {a kit value of zero fails} -body {
    set lines [small_lines]
    lset lines 1 "cell_a,A-X,combinational,cell_rise,0 0,110,0"
    soloseed::kit_medians [table zero.csv $lines]
} -returnCodes error -match glob -result {*zero.csv:2: garbled row *}

test medians-header {a file with another header fails} -body {
    soloseed::kit_medians [table header.csv [lrange [small_lines] 1 end]]
} -returnCodes error -match glob -result {*header.csv: the header is not that of a reference table}

test medians-no-delays {a table of constraints alone fails} -body {
    set lines [small_lines]
    soloseed::kit_medians [table constraints.csv [list [lindex $lines 0] [lindex $lines 4]]]
} -returnCodes error -match glob -result {*constraints.csv: no delay or transition row}

cleanupTests
