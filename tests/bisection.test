package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [makeDirectory bisection_build[pid]]

# a pass-fail function in the control language: offsets at or above the threshold pass
proc threshold_trial {threshold} {
    return "set bis_pass = 0\nif \$bis_x ge $threshold\n  set bis_pass = 1\nend"
}

# one bisection of the bracket low to high in ngspice, with no circuit to simulate
proc bisect {name low high threshold {floor {}}} {
    set block [soloseed::bisection::block 0 rise out 1e-15 $low $high [threshold_trial $threshold] {} {} $floor]
    set deck [join [list "* bisection test" "r1 out 0 1k" "cload_out out 0 1f" .control $block \
        "echo SOLOSEED_END points=1" quit .endc .end] \n]
    set folder [file join $::build $name]
    soloseed::session::prepare $folder $deck
    set run [dict get [soloseed::session::run_all [list [list $name $folder]] 1] $name]
    set outcome [soloseed::session_outcome [dict get $run exit] [dict get $run log] {{BISECT 0 rise}}]
    if {[dict get $outcome status] ne "ok"} {
        error "ngspice failed: [dict get $outcome reason]"
    }
    dict get [soloseed::check_markers [dict get $outcome markers] {{BISECT 0 rise}}] {0 rise} fields
}

proc converged {fields threshold} {
    set result [soloseed::bisection::judge $fields]
    set value [dict get $result value]
    list [expr {$value >= $threshold && $value - $threshold <= [dict get $result resolution]}] \
        [format %.6g [dict get $result resolution]]
}

test bisect-inside {a threshold inside the bracket converges within the resolution} -body {
    converged [bisect inside -1e-10 1e-10 3e-11] 3e-11
} -result {1 4.88281e-14}

test bisect-widened {a threshold just outside the bracket and inside the widened one converges} -body {
    set fields [bisect widened -1e-10 1e-10 1.9e-10]
    list [format %g [dict get $fields bracket_low]] [format %g [dict get $fields bracket_high]] {*}[converged $fields 1.9e-10]
} -result {-2e-10 2e-10 1 9.76563e-14}

test bisect-widened-low {a threshold just below the bracket converges in the widened one} -body {
    lindex [converged [bisect widened_low -1e-10 1e-10 -1.9e-10] -1.9e-10] 0
} -result 1

test bisect-outside {a threshold just outside the widened bracket fails} -body {
    soloseed::bisection::judge [bisect outside -1e-10 1e-10 2.01e-10]
} -returnCodes error -result {the bracket -2e-10 to 2e-10 s does not straddle the answer, even widened}

test bisect-both-pass {a function that passes at both ends fails} -body {
    soloseed::bisection::judge [bisect both_pass -1e-10 1e-10 -5e-10]
} -returnCodes error -result {the bracket -2e-10 to 2e-10 s does not straddle the answer, even widened}

test bisect-floor {the widened bracket stops at its floor} -body {
    set fields [bisect floor 1e-11 2e-10 2.5e-10 0]
    list [format %g [dict get $fields bracket_low]] [format %g [dict get $fields bracket_high]]
} -result {0 2.95e-10}

test bisect-pinned-high {a value within one resolution of the bracket's upper end is not taken} -body {
    soloseed::bisection::judge [bisect pinned_high -1e-10 1e-10 1.9999e-10]
} -returnCodes error -match glob -result {the value * s is pinned at an end of the bracket -2e-10 to 2e-10 s}

test bisect-pinned-low {a value within one resolution of the bracket's lower end is not taken} -body {
    soloseed::bisection::judge [bisect pinned_low -1e-10 1e-10 -0.99999e-10]
} -returnCodes error -match glob -result {the value * s is pinned at an end of the bracket -1e-10 to 1e-10 s}

test judge-missing {a marker without its bracket fails} -body {
    soloseed::bisection::judge {value 1e-10 low 0.9e-10 status 1 reference 0 bracket_low 0}
} -returnCodes error -result {the bisection marker has no number for bracket_high}

test judge-garbled {a marker with a word for a number fails} -body {
    soloseed::bisection::judge {value fast low 0.9e-10 status 1 reference 0 bracket_low 0 bracket_high 2e-10}
} -returnCodes error -result {the bisection marker has no number for value}

test judge-unfinished {a marker whose last bracket is wider than the resolution fails} -body {
    soloseed::bisection::judge {value 1e-10 low 0.5e-10 status 1 reference 0 bracket_low 0 bracket_high 2e-10}
} -returnCodes error -match glob -result {the bisection ended * not within its resolution *}

test block-bracket {a bracket whose ends are not rising fails} -body {
    soloseed::bisection::block 0 rise out 1e-15 1e-10 1e-10 {}
} -returnCodes error -result {point 0: the bracket 1e-10 to 1e-10 is not a rising pair}

cleanupTests
