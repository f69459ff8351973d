package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [makeDirectory session_build[pid]]
set expected {{EDGE 0 a} {EDGE 1 a}}

# an rc session of two points, with the given lines in place of their transients
proc rc_session {name {point1 {"tran 10p 5n"}} {point0 {"tran 10p 5n"}}} {
    set lines [list "* rc session $name" "v1 in 0 pulse(0 1 1n 10p 10p 10n 20n)" "r1 in out 1k" "c1 out 0 1p" .control \
        "echo SOLOSEED_LOADED" "echo SOLOSEED_BEGIN point=0" {*}$point0 "meas tran t50 when v(out)=0.5 rise=1" \
        "echo SOLOSEED_EDGE point=0 edge=a delay=\$&t50 slew=1e-11 charge=1e-15 level_start=0 level_end=1" "destroy all" \
        "echo SOLOSEED_BEGIN point=1" {*}$point1 "meas tran t50 when v(out)=0.5 rise=1" \
        "echo SOLOSEED_EDGE point=1 edge=a delay=\$&t50 slew=1e-11 charge=1e-15 level_start=0 level_end=1" "destroy all" \
        "echo SOLOSEED_END points=2" quit .endc .end]
    set folder [file join $::build $name]
    soloseed::session::prepare $folder "[join $lines \n]\n"
    list $name $folder
}

proc outcome {results name} {
    set run [dict get $results $name]
    soloseed::session_outcome [dict get $run exit] [dict get $run log] $::expected
}

test session-clean {a session that ends is returned with its exit and log} -body {
    set results [soloseed::session::run_all [list [rc_session clean]] 1 {-poll_ms 50}]
    list [dict get $results clean exit] [dict get [outcome $results clean] status]
} -result {0 ok}

# the transient runs for a second of circuit time at 1 ps steps, and saves nothing before 0.999 s
test session-spinning-point {a point that spins past the stall rule is killed and fails with the stall} -body {
    set jobs [list [rc_session spin {"tran 1p 1 0.999"}] [rc_session beside]]
    set results [soloseed::session::run_all $jobs 2 {-poll_ms 50 -stall_factor 5 -first_floor 50}]
    set outcome [outcome $results spin]
    list [string match "stalled (* cpu ticks since its last start marker, over 5 times the median of *)" \
            [dict get $results spin exit]] \
        [dict get $outcome status] [dict get $outcome point] [string match "ngspice exited with stalled (*" [dict get $outcome reason]] \
        [dict get [outcome $results beside] status]
} -result {1 failed 1 1 ok}

test session-idle {a session that waits with no cpu is killed with its process group after the idle count} -body {
    set results [soloseed::session::run_all [list [rc_session idle {"shell sleep 7777" "tran 10p 5n"}]] 1 {-poll_ms 50 -idle_ticks 10}]
    set outcome [outcome $results idle]
    list [dict get $results idle exit] [dict get $outcome point] [catch {exec pgrep -f {^sleep 7777$}}]
} -result {{stalled (no cpu ticks for 10 supervisor ticks)} 1 1}

test session-floor {a session with no point ended yet is held to the floor} -body {
    set results [soloseed::session::run_all [list [rc_session floor {"tran 10p 5n"} {"tran 1p 1 0.999"}]] 1 \
        {-poll_ms 50 -first_floor 20}]
    list [string match "stalled (* cpu ticks before its first sample or point ended, over the floor of *)" \
        [dict get $results floor exit]] [dict get [outcome $results floor] point]
} -result {1 0}

test session-options {run_all refuses an unknown option} -body {
    soloseed::session::run_all [list [rc_session options]] 1 {-restarts 2}
} -returnCodes error -match glob -result {session::run_all: unknown option -restarts*}

# a session of count points, each the given analysis of an rc
proc points_session {name count analysis} {
    set lines [list "* $count points of $analysis" "v1 in 0 pulse(0 1 0 10p 10p 1n 2n)" "r1 in out 1k" "c1 out 0 1p" .control \
        "echo SOLOSEED_LOADED"]
    for {set point 0} {$point < $count} {incr point} {
        lappend lines "echo SOLOSEED_BEGIN point=$point" $analysis "destroy all"
    }
    lappend lines "echo SOLOSEED_END points=$count" quit .endc .end
    set folder [file join $::build $name]
    soloseed::session::prepare $folder "[join $lines \n]\n"
    return $folder
}

test session-progress {a session with a total reports every 250 points it ends} -body {
    set folder [points_session progress 502 "tran 2p 1n"]
    set results [soloseed::session::run_all [list [list rc $folder 502 "rc pass 2"]] 1 {-poll_ms 50}]
    dict get $results rc exit
} -output "soloseed: rc pass 2: 250 of 502 points\nsoloseed: rc pass 2: 500 of 502 points\n" -result 0

test session-progress-short {a session of 249 points reports nothing} -body {
    set folder [points_session short 249 "tran 2p 1n"]
    set results [soloseed::session::run_all [list [list rc $folder 249 "rc pass 1"]] 1 {-poll_ms 50}]
    dict get $results rc exit
} -output {} -result 0

test session-progress-none {a session without a total reports nothing} -body {
    set folder [points_session none 502 op]
    set results [soloseed::session::run_all [list [list rc $folder]] 1 {-poll_ms 50}]
    dict get $results rc exit
} -output {} -result 0

# the first poll comes after ngspice has ended, so every point is counted from the rest of the log
test session-progress-ended {points that end between polls are still reported, under the job's id} -body {
    set folder [points_session ended 502 op]
    set results [soloseed::session::run_all [list [list rc $folder 502]] 1 {-poll_ms 3000}]
    dict get $results rc exit
} -output "soloseed: rc: 250 of 502 points\nsoloseed: rc: 500 of 502 points\n" -result 0

test session-progress-garbled {a total that is not a whole number stops run_all before any session starts} -body {
    set folder [points_session garbled 2 op]
    list [catch {soloseed::session::run_all [list [list rc $folder 5o2 "rc pass 1"]] 1} message] $message \
        [file exists [file join $folder session.log]]
} -result {1 {session::run_all: job rc has '5o2' as its total of points, not a whole number} 0}

cleanupTests
