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

cleanupTests
