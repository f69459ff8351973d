package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set fake [file join $root tests cases fake_lane.tcl]
set build [makeDirectory supervisor_build[pid]]
set limits {-poll_ms 200 -stall_factor 20 -load_factor 3 -first_floor 6000 -idle_ticks 300}

# lane N runs the Nth seed list, and lane 1 runs sample 0 first
proc lanes {args} {
    set number 0
    lmap seeds $args {
        incr number
        dict create name lane$number seeds $seeds sample0 [expr {$number == 1}]
    }
}

proc fake_start {behaviours lane seeds sample0 folder} {
    lappend ::starts [list $lane $seeds $sample0]
    list [info nameofexecutable] $::fake $seeds $sample0 $behaviours
}

proc supervise {name lanes behaviours args} {
    set ::starts {}
    set options [dict merge [list -start [list fake_start $behaviours] -folder [file join $::build $name] -poll_ms 50] $args]
    soloseed::supervisor::run $lanes $options
}

# seed to its statuses, so a seed recorded twice shows both
proc statuses {result} {
    set statuses {}
    foreach record [dict get $result records] {
        dict lappend statuses [dict get $record seed] [dict get $record status]
    }
    lsort -integer -stride 2 -index 0 $statuses
}

# every seed and sample 0 ok but those given
proc expected {seeds others} {
    set statuses [dict create 0 ok]
    foreach seed $seeds {
        dict set statuses $seed ok
    }
    lsort -integer -stride 2 -index 0 [dict merge $statuses $others]
}

proc reason {result seed} {
    foreach record [dict get $result records] {
        if {[dict get $record seed] == $seed} {
            return [dict get $record reason]
        }
    }
}

proc total {result} {
    tcl::mathop::+ {*}[dict values [dict get $result counts]]
}

# stall rule
test stalled-floor {the floor holds up to its value and stalls one tick past it} -body {
    list [soloseed::supervisor::stalled 1000 1000 {} 20 0 300] [soloseed::supervisor::stalled 1001 1000 {} 20 0 300]
} -result {{} {1001 cpu ticks before its first sample or point ended, over the floor of 1000}}

test stalled-median {a process that has ended a sample is held to the factor times the median} -body {
    list [soloseed::supervisor::stalled 600 50 30 20 0 300] [soloseed::supervisor::stalled 601 50 30 20 0 300]
} -result {{} {601 cpu ticks since its last start marker, over 20 times the median of 30}}

test stalled-small-median {a median under one tick counts as one} -body {
    list [soloseed::supervisor::stalled 20 50 0.25 20 0 300] [soloseed::supervisor::stalled 21 50 0.25 20 0 300]
} -result {{} {21 cpu ticks since its last start marker, over 20 times the median of 0.25}}

test stalled-idle {a process with no cpu growth stalls at the idle count} -body {
    list [soloseed::supervisor::stalled 0 1000 {} 20 299 300] [soloseed::supervisor::stalled 0 1000 {} 20 300 300]
} -result {{} {no cpu ticks for 300 supervisor ticks}}

test load-floor {the floor before any load, after a load, and once a sample has ended} -body {
    list [soloseed::supervisor::load_floor {} {} $limits] [soloseed::supervisor::load_floor 900 {} $limits] \
        [soloseed::supervisor::load_floor 900 30 $limits]
} -result {6000 8700 3300}

test verdict-first-sample {before its first sample ends a process is judged on all its ticks against the floor} -body {
    set meter [dict merge [soloseed::supervisor::meter] {ticks 3301 mark 3290}]
    list [soloseed::supervisor::verdict [dict replace $meter ticks 3300] 900 {30 30 30} $limits] \
        [soloseed::supervisor::verdict $meter 900 {30 30 30} $limits] \
        [soloseed::supervisor::verdict [dict replace $meter completed 1] 900 {30 30 30} $limits]
} -result {{} {3301 cpu ticks before its first sample or point ended, over the floor of 3300} {}}

test verdict-later-sample {after a sample ends the ticks count from the last start marker} -body {
    set meter [dict merge [soloseed::supervisor::meter] {completed 1 mark 1000}]
    list [soloseed::supervisor::verdict [dict replace $meter ticks 1600] 900 {20 30 40} $limits] \
        [soloseed::supervisor::verdict [dict replace $meter ticks 1601] 900 {20 30 40} $limits]
} -result {{} {601 cpu ticks since its last start marker, over 20 times the median of 30}}

test settle-shares {samples ending on one tick share its ticks} -body {
    set meter [dict merge [soloseed::supervisor::meter] {ticks 40 before 10}]
    set meter [soloseed::supervisor::begin $meter]
    set meter [soloseed::supervisor::end $meter 1]
    set meter [soloseed::supervisor::end $meter 0]
    set meter [soloseed::supervisor::end $meter 1]
    set samples {}
    soloseed::supervisor::settle meter samples
    list $samples [dict get $meter span] [dict get $meter ended]
} -result {{10.0 10.0} 40 0}

test read-log-partial {a partial last line waits for the rest} -body {
    set path [file join $build partial.log]
    set channel [open $path w]
    puts -nonewline $channel "one\r\ntwo\nthr"
    close $channel
    lassign [soloseed::supervisor::read_log $path 0 {}] offset partial first
    set channel [open $path a]
    puts -nonewline $channel "ee\n"
    close $channel
    lassign [soloseed::supervisor::read_log $path $offset $partial] offset partial second
    list $first $second $offset $partial
} -result {{one two} three 15 {}}

# options and lanes
test run-needs-start {-start must be given} -body {
    soloseed::supervisor::run [lanes {1 2}] {-poll_ms 50}
} -returnCodes error -result {supervisor::run: missing option -start}

test run-restarts-count {-restarts is a count} -body {
    soloseed::supervisor::run [lanes {1 2}] {-start fake_start -restarts 1.5}
} -returnCodes error -result {supervisor::run: -restarts must be an integer of at least 0, got '1.5'}

test run-seed-twice {a seed in two lanes is refused} -body {
    soloseed::supervisor::run [lanes {1 2} {2 3}] {-start fake_start}
} -returnCodes error -result {supervisor::run: seed '2' of lane lane2 is not a new positive integer}

test run-seed-zero {seed 0 belongs to sample 0} -body {
    soloseed::supervisor::run [lanes {0 1}] {-start fake_start}
} -returnCodes error -result {supervisor::run: seed '0' of lane lane1 is not a new positive integer}

proc broken_start {lane seeds sample0 folder} {
    if {$lane eq "lane2"} {
        error "no deck for $lane"
    }
    fake_start {sleep 1} $lane $seeds $sample0 $folder
}

test run-start-error {an error in -start stops every process and returns the error} -body {
    list [catch {soloseed::supervisor::run [lanes {1 2} {3 4}] [list -start broken_start -folder [file join $build broken]]} message] \
        $message [dict size $::soloseed::supervisor::processes]
} -result {1 {no deck for lane2} 0}

# markers, read by one lane of sample 0 and seeds 1 to 3
proc replay {args} {
    soloseed::supervisor::reset [lanes {1 2 3}] [dict merge $::soloseed::supervisor::defaults {-start fake_start}]
    dict set ::soloseed::supervisor::processes lane1 [soloseed::supervisor::fresh 0 {} {}]
    foreach line $args {
        soloseed::supervisor::take lane1 $line
    }
    set records [lmap record [dict get $::soloseed::supervisor::run records] {
        list [dict get $record seed] [dict get $record status] [dict get $record reason] [llength [dict get $record lines]]
    }]
    list $records [dict get $::soloseed::supervisor::lanes lane1 pending]
}

test markers-in-order {samples in order, one with leading spaces, are ok with their lines} -body {
    replay "SOLOSEED_START seed=0" "No. of Data Rows : 514" "SOLOSEED_EDGE point=0 edge=a delay=1e-10" "SOLOSEED_DONE seed=0" \
        "   SOLOSEED_START seed=1" "   SOLOSEED_DONE seed=1"
} -result {{{0 ok {} 2} {1 ok {} 0}} {2 3}}

test markers-error-once {only the first error line of a sample is its reason, and its done is ignored} -body {
    replay "Error: before any sample" "SOLOSEED_START seed=0" "Error: measure out of interval" "Error: second" \
        "SOLOSEED_DONE seed=0" "SOLOSEED_START seed=1"
} -result {{{0 failed {Error: measure out of interval} 1}} {1 2 3}}

test markers-start-garbled {a start without a numeric seed fails the next seed} -body {
    replay "SOLOSEED_START seed=0" "SOLOSEED_DONE seed=0" "SOLOSEED_START seed=one" "SOLOSEED_DONE seed=1" \
        "SOLOSEED_START seed=2" "SOLOSEED_DONE seed=2"
} -result {{{0 ok {} 0} {1 failed {SOLOSEED_START seed=one} 0} {2 ok {} 0}} 3}

test markers-start-out-of-order {a start for a seed other than the next fails the next seed} -body {
    replay "SOLOSEED_START seed=0" "SOLOSEED_DONE seed=0" "SOLOSEED_START seed=3" "SOLOSEED_DONE seed=3"
} -result {{{0 ok {} 0} {1 failed {SOLOSEED_START seed=3} 0}} {2 3}}

test markers-start-inside {a start before the open sample's done fails the open sample} -body {
    replay "SOLOSEED_START seed=0" "SOLOSEED_START seed=1" "SOLOSEED_DONE seed=1"
} -result {{{0 failed {SOLOSEED_START seed=1} 0} {1 ok {} 0}} {2 3}}

test markers-done-other {a done for another seed fails the open sample} -body {
    replay "SOLOSEED_START seed=0" "SOLOSEED_DONE seed=1" "SOLOSEED_START seed=1" "SOLOSEED_DONE"
} -result {{{0 failed {SOLOSEED_DONE seed=1} 0} {1 failed SOLOSEED_DONE 0}} {2 3}}

test markers-end-inside {an end before the open sample's done fails it} -body {
    replay "SOLOSEED_START seed=0" "SOLOSEED_END samples=4"
} -result {{{0 failed {SOLOSEED_END samples=4} 0}} {1 2 3}}

# fake lanes
test clean-run {two clean lanes record every seed and sample 0 ok} -body {
    set result [supervise clean [lanes {1 2 3 4} {5 6 7 8}] {}]
    set lines [dict get [lindex [dict get $result records] 0] lines]
    list [statuses $result] [dict get $result counts] [dict get $result processes] [llength $lines] \
        [string match SOLOSEED_EDGE* [lindex $lines 0]]
} -result [list [expected {1 2 3 4 5 6 7 8} {}] {ok 9 failed 0 timed_out 0} 2 2 1]

test error-sample {an error line fails its sample with the line, and the lane carries on} -body {
    set result [supervise error [lanes {1 2 3} {4 5 6}] {error 2 error 6}]
    list [statuses $result] [reason $result 2] [reason $result 6] [dict get $result processes]
} -result [list [expected {1 2 3 4 5 6} {2 failed 6 failed}] {Error: measure failed} {Error: measure failed} 2]

test hang-first-middle-last {lanes that spin at their first, a middle and their last seed} -body {
    set result [supervise hang [lanes {1 2 3} {4 5 6} {7 8 9}] {hang 2 hang 4 hang 9} -stall_factor 5 -first_floor 50]
    list [statuses $result] [total $result] [lsort [lrange $starts 3 end]] [dict get $result processes] \
        [string match "stalled: * over 5 times the median *" [reason $result 2]]
} -result [list [expected {1 2 3 4 5 6 7 8 9} {2 timed_out 4 timed_out 9 timed_out}] 10 {{lane1 3 0} {lane2 {5 6} 0}} 5 1]

test hang-before-any-sample {a hang at sample 0, before any sample of the run has ended, stops at the floor} -body {
    set result [supervise floor [lanes {1 2}] {hang 0} -first_floor 20]
    list [statuses $result] $starts [string match "stalled: * over the floor of *" [reason $result 0]]
} -result [list [expected {1 2} {0 timed_out}] {{lane1 {1 2} 1} {lane1 {1 2} 0}} 1]

test sleep-idle {a lane blocked with no cpu is stalled after the idle count} -body {
    set result [supervise sleep [lanes {1 2 3} {4 5 6}] {sleep 5} -idle_ticks 20]
    list [statuses $result] [reason $result 5] [lindex $starts end]
} -result [list [expected {1 2 3 4 5 6} {5 timed_out}] {stalled: no cpu ticks for 20 supervisor ticks} {lane2 6 0}]

test exit-mid-range {lanes that exit or are killed mid-range fail the started seed and restart after it} -body {
    set result [supervise exit [lanes {1 2 3 4} {5 6 7 8}] {exit 2 crash 7}]
    list [statuses $result] [reason $result 2] [string match "exited with killed SIGKILL before SOLOSEED_DONE seed=7*" [reason $result 7]] \
        [lsort [lrange $starts 2 end]]
} -result [list [expected {1 2 3 4 5 6 7 8} {2 failed 7 failed}] \
    {exited with 3 before SOLOSEED_DONE seed=2, last line: fake lane: leaving at seed 2} 1 {{lane1 {3 4} 0} {lane2 8 0}}]

test garbage {a garbled done marker fails its sample with the line} -body {
    set result [supervise garbage [lanes {1 2 3} {4 5 6}] {garbage 5}]
    list [statuses $result] [reason $result 5] [dict get $result processes]
} -result [list [expected {1 2 3 4 5 6} {5 failed}] {SOLOSEED_DONE seed=x5} 2]

test restart-limit {seeds left when a lane has used its restarts are failed} -body {
    set result [supervise limit [lanes {1 2 3 4 5 6}] {exit 1 exit 2 exit 3} -restarts 2]
    list [statuses $result] [reason $result 5] [dict get $result processes] [total $result]
} -result [list [expected {1 2 3 4 5 6} {1 failed 2 failed 3 failed 4 failed 5 failed 6 failed}] \
    {not run: lane lane1 used all 2 restarts} 3 7]

# ngspice
proc rc_sample {seed target} {
    list "echo SOLOSEED_START seed=$seed" "setseed $seed" reset "tran 10p 5n" "meas tran t50 when v(out)=$target rise=1" \
        "echo SOLOSEED_EDGE point=0 edge=a delay=\$&t50" "echo SOLOSEED_DONE seed=$seed" "destroy all"
}

proc rc_start {lane seeds sample0 folder} {
    set lines [list "* rc lane $lane" "v1 in 0 pulse(0 1 1n 10p 10p 10n 20n)" "r1 in out 1k" "c1 out 0 1p" .control \
        "echo SOLOSEED_LOADED"]
    if {$sample0} {
        lappend lines "echo SOLOSEED_START seed=0" "tran 10p 5n" "meas tran t50 when v(out)=0.5 rise=1" \
            "echo SOLOSEED_DONE seed=0" "destroy all"
    }
    foreach seed $seeds {
        lappend lines {*}[rc_sample $seed [expr {$seed == 2 ? 5 : 0.5}]]
    }
    lappend lines "echo SOLOSEED_END samples=[llength $seeds]" quit .endc .end
    soloseed::write_text [file join $folder lane.sp] "[join $lines \n]\n"
    soloseed::write_text [file join $folder .spiceinit] [soloseed::session::spiceinit]
    list stdbuf -oL ngspice -b lane.sp
}

# the pid watched must be ngspice's own, leading its process group
proc rc_process {record} {
    set pid [soloseed::supervisor::field [dict get $record lane] pid]
    set channel [open /proc/$pid/comm r]
    lappend ::programs [string trim [read $channel]] [expr {[dict get [soloseed::supervisor::cpu $pid] group] == $pid}]
    close $channel
}

test ngspice-unreachable-measure {an unreachable measure fails its seed with ngspice's error line} -body {
    set programs {}
    set result [soloseed::supervisor::run [lanes {1 2 3}] [list -start rc_start -on_sample rc_process \
        -folder [file join $build ngspice] -poll_ms 50]]
    list [statuses $result] [reason $result 2] [lsort -unique $programs]
} -result [list [expected {1 2 3} {2 failed}] {Error: measure  t50  when(WHEN) : out of interval} {1 ngspice}]

cleanupTests
