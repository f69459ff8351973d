package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set build [makeDirectory runner_build[pid]]

# only fake suites in a folder of their own, never the real ones
proc fake {body} {
    return "package require tcltest 2.5\nnamespace import ::tcltest::*\n$body\ncleanupTests"
}

set passing [fake {test one {} -body {expr 1} -result 1}]
set failing [fake {test one {} -body {expr 1} -result 2}]

proc suites {case args} {
    set folder [file join $::build $case]
    file delete -force $folder
    file mkdir $folder
    foreach {name script} $args {
        set channel [open [file join $folder $name] w]
        puts $channel $script
        close $channel
    }
    return $folder
}

# exit status and output of the runner on a folder
proc run_suites {folder {jobs 2}} {
    set status 0
    if {[catch {exec env JOBS=$jobs [info nameofexecutable] $::runner $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# a suite that prints lines slowly and stamps its first and last
proc slow {letter} {
    fake [format {
        puts "start %1$s [clock milliseconds]"
        for {set line 1} {$line <= 20} {incr line} {
            puts "%1$s $line"
            flush stdout
            after 25
        }
        puts "end %1$s [clock milliseconds]"
        test one {} -body {expr 1} -result 1
    } $letter]
}

proc stamp {output kind letter} {
    regexp -line "^$kind $letter (\\d+)$" $output -> time
    return $time
}

# judgement
test pass-all {suites that all pass exit zero with their totals} -body {
    lassign [run_suites [suites pass a.test $passing b.test $passing]] status output
    list $status [lindex [split $output \n] end] [regexp -line {^suite a\.test: \d+ s$} $output] \
        [regexp -line {^suite b\.test: \d+ s$} $output]
} -result {0 {2 passed, 0 failed} 1 1}

test fail-one {one failing suite makes the exit non-zero} -body {
    lassign [run_suites [suites fail a.test $passing b.test $failing]] status output
    list $status [lindex [split $output \n] end] [regexp -line {^broken suite} $output]
} -result {1 {1 passed, 1 failed} 0}

test broken-silent {a suite without a summary line is broken} -body {
    lassign [run_suites [suites silent a.test $passing b.test {puts "no summary"}]] status output
    list $status [regexp -all -inline -line {^broken suite.*$} $output] [lindex [split $output \n] end]
} -result {1 {{broken suite: b.test}} {1 passed, 0 failed}}

test broken-crash {a suite that dies is broken and its error is shown} -body {
    lassign [run_suites [suites crash a.test $passing b.test {error "suite crashed"}]] status output
    list $status [regexp -all -inline -line {^broken suite.*$} $output] \
        [regexp -line {^suite crashed$} $output] [regexp -line {^child process exited abnormally$} $output]
} -result {1 {{broken suite: b.test}} 1 1}

test broken-skip {a skip that is not a known miss breaks the suite} -body {
    set skipping [fake {test one {} -constraints notHere -body {expr 1} -result 1}]
    lassign [run_suites [suites skip a.test $passing b.test $skipping]] status output
    list $status [regexp -all -inline -line {^broken suite.*$} $output]
} -result {1 {{broken suite: b.test skipped 1 test(s)}}}

test known-miss {a known miss is listed and does not fail} -body {
    set missing [fake {
        testConstraint knownMiss 0
        test one {} -body {expr 1} -result 1
        test two {} -constraints knownMiss -body {expr 1} -result 2
    }]
    lassign [run_suites [suites miss a.test $passing b.test $missing]] status output
    list $status [regexp -all -inline -line {^(?:known miss|broken suite).*$} $output] [lindex [split $output \n] end]
} -result {0 {{known miss: b.test two}} {2 passed, 0 failed}}

# parallel runs
test blocks-whole {two suites at once print their outputs as whole blocks} -body {
    lassign [run_suites [suites blocks a.test [slow a] b.test [slow b]]] status output
    set overlap [expr {[stamp $output start a] < [stamp $output end b] && [stamp $output start b] < [stamp $output end a]}]
    set letters [lmap line [split $output \n] {
        if {![regexp {^(?:start |end )?([ab]) } $line -> letter]} continue
        set letter
    }]
    list $status $overlap [regsub -all {(.)\1*} [join $letters {}] {\1}]
} -match regexp -result {^0 1 (ab|ba)$}

test jobs-limit {no more suites run at once than JOBS} -body {
    lassign [run_suites [suites limit a.test [slow a] b.test [slow b] c.test [slow c]]] status output
    set most 0
    foreach letter {a b c} {
        set time [stamp $output start $letter]
        set running 0
        foreach other {a b c} {
            incr running [expr {[stamp $output start $other] <= $time && $time < [stamp $output end $other]}]
        }
        set most [expr {max($most, $running)}]
    }
    list $status [expr {$most <= 2}]
} -result {0 1}

test jobs-one {with one job the suites run one after another} -body {
    lassign [run_suites [suites one a.test [slow a] b.test [slow b]] 1] status output
    list $status [expr {[stamp $output start b] > [stamp $output end a] || [stamp $output start a] > [stamp $output end b]}]
} -result {0 1}

# JOBS values
foreach {case jobs} {zero 0 letters abc negative -2 fraction 1.5 empty {}} {
    test jobs-$case "JOBS \"$jobs\" fails before any suite runs" -body {
        lassign [run_suites [suites $case a.test {puts ran}] $jobs] status output
        list $status [string match "JOBS must be a positive integer*" $output] [regexp -line {^ran$} $output]
    } -result {2 1 0}
}

cleanupTests
