# each suite runs in its own tclsh, so one crash cannot hide the others
set folder [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set folder [file normalize [lindex $argv 0]]
}

# jobs from JOBS or the core count
if {[info exists env(JOBS)]} {
    if {![regexp {^[0-9]+$} $env(JOBS)] || [scan $env(JOBS) %d] < 1} {
        puts stderr "JOBS must be a positive integer, not \"$env(JOBS)\""
        exit 2
    }
    set jobs [scan $env(JOBS) %d]
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}

# the slowest suites start first, longest first, then the rest by name
set slow {capacitance.test sweep.test power.test bleeder.test sim.test kit_corners.test supply.test refined.test family_extraction.test char.test extraction.test lanes.test cdl.test paths.test driven.test session.test supervisor.test faults.test mapping.test}
set queue {}
foreach name $slow {
    if {[file exists [file join $folder $name]]} {
        lappend queue [file join $folder $name]
    }
}
foreach suite [lsort [glob -directory $folder *.test]] {
    if {[file tail $suite] ni $slow} {
        lappend queue $suite
    }
}

# suites that share a temporary folder warn of each other's build folders as files left behind,
# so each suite is given a folder of its own
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] soloseed-tests-[pid]]

proc launch {} {
    while {$::running < $::jobs && [llength $::queue] > 0} {
        set suite [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        set name [file tail $suite]
        set ::outputs($name) {}
        set temporary [file join $::scratch [file rootname $name]]
        file mkdir $temporary
        set ::starts($name) [clock milliseconds]
        set channel [open |[list [info nameofexecutable] $suite -verbose s -tmpdir $temporary 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        incr ::running
    }
}

proc collect {name channel} {
    append ::outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }

    # a blocking close waits for the suite and reports an abnormal exit as exec did
    fconfigure $channel -blocking 1
    regsub {\n$} $::outputs($name) {} ::outputs($name)
    if {[catch {close $channel} message]} {
        append ::outputs($name) \n$message
    }
    set ::seconds($name) [expr {round(([clock milliseconds] - $::starts($name)) / 1000.0)}]
    puts $::outputs($name)
    flush stdout
    incr ::running -1
    incr ::finished
    launch
}

set running 0
set finished 0
set total [llength $queue]
launch
while {$finished < $total} {
    vwait finished
}
file delete -force $scratch

# judgement in name order
set passed 0
set failed 0
set misses {}
set broken {}
foreach name [lsort [array names outputs]] {
    set output $outputs($name)
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total suite_passed skipped suite_failed]} {
        lappend broken $name
        continue
    }
    incr passed $suite_passed
    incr failed $suite_failed
    set known {}
    foreach {-> test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: knownMiss$} $output] {
        lappend known $test
        lappend misses "$name $test"
    }
    # a skip for any reason but a listed miss is a failure
    if {$skipped != [llength $known]} {
        lappend broken "$name skipped [expr {$skipped - [llength $known]}] test(s)"
    }
}

puts ""
foreach {name time} [lsort -integer -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 [array get seconds]]] {
    puts "suite $name: $time s"
}
foreach miss $misses {
    puts "known miss: $miss"
}
foreach suite $broken {
    puts "broken suite: $suite"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
