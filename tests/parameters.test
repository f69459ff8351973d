package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]

# exit status, standard output and standard error of bin/soloseed on a flow
proc run_flow {flow args} {
    set errors [file join [temporaryDirectory] parameters[pid].stderr]
    set output [file join [temporaryDirectory] parameters[pid].stdout]
    set code [catch {exec [info nameofexecutable] [file join $::root bin soloseed] $flow {*}$args > $output 2> $errors}]
    set texts [lmap path [list $output $errors] {string trim [soloseed::read_text $path]}]
    file delete $errors $output
    list $code {*}$texts
}

test declared-set {a declared name takes its -D value and an undefined one stays unset} -body {
    run_flow [file join $cases parameters_echo.tcl] -D depth=2
} -result {0 {depth=2
width unset} {}}

test misspelt {a misspelt name is refused with the names that the flow reads, before anything runs} -body {
    run_flow [file join $root flows tt_025C_1v80.tcl] -D jobz=4
} -match glob -result {1 {} {soloseed: error: */flows/tt_025C_1v80.tcl does not read jobz; it reads cells, jobs, library, sample}}

test corner-own {a corner's own flow sets corner itself, so -D corner is refused} -body {
    run_flow [file join $root flows ss_100C_1v60_lv1v20.tcl] -D corner=ss_100C_1v60
} -match glob -result {1 {} {soloseed: error: */flows/ss_100C_1v60_lv1v20.tcl does not read corner; it reads cells, extract, jobs, library, sample}}

test extract-own {the extracted flow always extracts, so -D extract is refused} -body {
    run_flow [file join $root flows tt_025C_1v80_extracted.tcl] -D extract=false -D jobs=1
} -match glob -result {1 {} {soloseed: error: */flows/tt_025C_1v80_extracted.tcl does not read extract; it reads cells, jobs, library, sample}}

test overwritten {a declared name that the flow then sets itself is refused at the set} -body {
    run_flow [file join $cases parameters_overwrite.tcl] -D depth=2
} -match glob -result {1 {} {soloseed: error: */parameters_overwrite.tcl sets depth itself, so -D depth has no effect; it reads depth}}

test overwritten-undefined {without -D the same flow runs} -body {
    run_flow [file join $cases parameters_overwrite.tcl]
} -result {0 depth=3 {}}

test none-declared {a flow that declares no parameters refuses any -D once it has run} -body {
    run_flow [file join $cases parameters_none.tcl] -D depth=2
} -match glob -result {1 ran {soloseed: error: */parameters_none.tcl does not read depth; it reads no parameter}}

test no-parameter-flow {a flow that reads no parameter refuses every -D at its first line} -body {
    run_flow [file join $root flows check_pending.tcl] -D pending=x
} -match glob -result {1 {} {soloseed: error: */flows/check_pending.tcl does not read pending; it reads no parameter}}

# every flow that no other flow sources opens with its parameters
proc sourced_flows {} {
    set sourced {}
    foreach path [glob -directory [file join $::root flows] *.tcl] {
        foreach {whole name} [regexp -all -inline {source \[file join \$root flows ([a-z0-9_A-Z]+\.tcl)\]} [soloseed::read_text $path]] {
            lappend sourced $name
        }
    }
    lsort -unique $sourced
}

test first-command {each runnable flow's first command is parameters} -body {
    set sourced [sourced_flows]
    set missing {}
    foreach path [lsort [glob -directory [file join $root flows] *.tcl]] {
        if {[file tail $path] in $sourced} {
            continue
        }
        set first [lsearch -inline -not -regexp [split [soloseed::read_text $path] \n] {^\s*(#.*)?$}]
        if {![string match "parameters*" $first]} {
            lappend missing [file tail $path]
        }
    }
    list $sourced $missing
} -result {{corner.tcl library.tcl mismatch.tcl refinement.tcl} {}}

cleanupTests
