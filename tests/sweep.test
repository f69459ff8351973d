package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory sweep_build[pid]]

proc trial {stored {delay 0} {glitch 0} {crossed 1}} {
    dict create trial 0 offset 0 stored $stored crossed $crossed delay $delay glitch $glitch
}

proc passes {kind edge trial {reference 100e-12}} {
    soloseed::sweep::passes $kind $edge $trial $reference 1.8
}

proc verdicts {offsets pattern} {
    lmap offset $offsets pass [split $pattern {}] {list $offset $pass}
}

proc case_log {name} {
    soloseed::read_text [file join $::cases $name]
}

# a log's markers judged as sweep_edge judges them
proc judge {log kind edge expected reference} {
    set found [soloseed::sweep::read_markers $log $expected [expr {$kind eq "setup"}]]
    set delay [expr {$kind eq "setup" ? [dict get $found reference delay] : {}}]
    lmap trial $expected {
        set fields [dict get $found trials $trial]
        list [dict get $fields offset] [soloseed::sweep::passes $kind $edge $fields $delay 1.8]
    }
}

# pass rule

test setup-level {the stored level must lie within 10% of the swing of the new rail} -body {
    list [passes setup fall [trial 0.179 100e-12]] [passes setup fall [trial 0.181 100e-12]] \
        [passes setup rise [trial 1.621 100e-12]] [passes setup rise [trial 1.619 100e-12]]
} -result {1 0 1 0}

test setup-push-out {the delay may grow by at most 10% of the reference delay} -body {
    list [passes setup fall [trial 0 109.9e-12]] [passes setup fall [trial 0 110.1e-12]] \
        [passes setup rise [trial 1.8 109.9e-12]] [passes setup rise [trial 1.8 110.1e-12]]
} -result {1 0 1 0}

test setup-uncrossed {a trial without a measured delay fails} -body {
    passes setup fall [trial 0 0 0 0]
} -result 0

test hold-level {the stored level must lie within 10% of the swing of the old rail} -body {
    list [passes hold rise [trial 0.179 0 0.179]] [passes hold rise [trial 0.181 0 0.179]] \
        [passes hold fall [trial 1.621 0 0.179]] [passes hold fall [trial 1.619 0 0.179]]
} -result {1 0 1 0}

test hold-glitch {the largest excursion from the old rail must stay below 10% of the swing} -body {
    list [passes hold rise [trial 0 0 0.179]] [passes hold rise [trial 0 0 0.181]] \
        [passes hold fall [trial 1.8 0 0.179]] [passes hold fall [trial 1.8 0 0.181]]
} -result {1 0 1 0}

# edge finding

test edge-monotonic {the least offset of the passing run is the edge, in any input order} -body {
    list [soloseed::sweep::find_edge [verdicts {1 2 3 4 5} 00111]] \
        [soloseed::sweep::find_edge [verdicts {5 3 1 4 2} 11010]]
} -result {3 3}

test edge-island {a passing island below a failure does not count} -body {
    soloseed::sweep::find_edge [verdicts {-2 -1 0 1 2 3} 110011]
} -result 2

test edge-all-pass {a sweep without a failing offset fails} -body {
    soloseed::sweep::find_edge [verdicts {1 2 3} 111]
} -returnCodes error -match glob -result {every offset from 1 to 3 passes*}

test edge-all-fail {a sweep without a passing offset fails} -body {
    soloseed::sweep::find_edge [verdicts {1 2 3} 000]
} -returnCodes error -match glob -result {no offset from 1 to 3 passes}

test edge-top-fails {a sweep whose largest offset fails has no edge} -body {
    soloseed::sweep::find_edge [verdicts {1 2 3} 110]
} -returnCodes error -match glob -result {the largest offset 3 fails*}

# markers

test markers-setup {a recorded setup session is judged against its reference transient} -body {
    set verdicts [judge [case_log sweep_setup_fall.log] setup fall {-1 0 1} 1]
    list $verdicts [soloseed::sweep::find_edge $verdicts]
} -result {{{1.945e-10 0} {1.95e-10 1} {1.955e-10 1}} 1.95e-10}

test markers-hold {a recorded hold session is judged by level and glitch} -body {
    set verdicts [judge [case_log sweep_hold_rise.log] hold rise {-1 0 1} 0]
    list $verdicts [soloseed::sweep::find_edge $verdicts]
} -result {{{1e-11 0} {1.05e-11 1} {1.1e-11 1}} 1.05e-11}

test markers-garbled {a marker with a field that is no number fails} -body {
    set log [string map {delay=3.24276E-10 delay=failed} [case_log sweep_setup_fall.log]]
    soloseed::sweep::read_markers $log {-1 0 1} 1
} -returnCodes error -match glob -result {sweep marker has delay 'failed', not a number*}

test markers-field-missing {a marker without its glitch fails} -body {
    set log [string map {" glitch=0.166491" ""} [case_log sweep_hold_rise.log]]
    soloseed::sweep::read_markers $log {-1 0 1} 0
} -returnCodes error -match glob -result {sweep marker has no glitch*}

test markers-trial-missing {a trial without a marker fails} -body {
    set log [regsub -line {^SOLOSEED_SWEEP trial=1 .*$} [case_log sweep_hold_rise.log] {}]
    soloseed::sweep::read_markers $log {-1 0 1} 0
} -returnCodes error -result {trial 1 has no marker}

test markers-reference-missing {a setup session without its reference marker fails} -body {
    set log [regsub -line {^SOLOSEED_REFERENCE .*$} [case_log sweep_setup_fall.log] {}]
    soloseed::sweep::read_markers $log {-1 0 1} 1
} -returnCodes error -result {the reference transient has no marker}

test markers-unended {a session cut short fails} -body {
    set log [regsub -line {^SOLOSEED_END .*$} [case_log sweep_hold_rise.log] {}]
    soloseed::sweep::read_markers $log {-1 0 1} 0
} -returnCodes error -result {the session never reached its end marker}

test session-error {an error line names the offset being simulated} -body {
    set log [string map {"No. of Data Rows : 2000" "Error: measure qdelay failed!"} [case_log sweep_setup_fall.log]]
    soloseed::sweep::check_session 0 [dict create exit 0 log $log]
} -returnCodes error -result {sweep session 0, offset 1.95e-10: Error: measure qdelay failed!}

test arguments {a kind other than setup or hold is refused before any run} -body {
    soloseed::sweep_edge removal fall 1e-10 1e-10 0 1e-12 4
} -returnCodes error -match glob -result {sweep_edge: kind is setup or hold*}

test deck-subckt {a given subcircuit replaces the kit SPICE in the deck} -body {
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    set subckt [dict create text ".subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q\n* nokit netlist\n.ends" \
        ports {D SLEEP_B VGND VNB VPB VPWR Q} source nokit.spice]
    set setting [dict create kind hold edge rise ramp_sleep 1e-10 ramp_d 1e-10 load 5e-15 supply 1.8 process tt temp 25]
    set given [soloseed::sweep::deck_text [dict merge $setting [list subckt $subckt]] {{0 0}} {}]
    set kit [soloseed::sweep::deck_text [dict merge $setting {subckt {}}] {{0 0}} {}]
    list [string match "*nokit netlist*" $given] [string match "*nokit netlist*" $kit] [regexp -line {^X\S+ } $kit]
} -result {1 0 1}

# simulation, about 40 s of ngspice on one core in all

test sweep-reference-edges {swept setup (D falling) and hold (D rising) edges at 0.1 ns and 5 fF lie within 2 ps of 195 ps and 10.5 ps} -body {
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    set setup [soloseed::sweep_edge setup fall 1e-10 1e-10 195e-12 0.5e-12 20 -jobs 2 -build $build]
    set hold [soloseed::sweep_edge hold rise 1e-10 1e-10 10.5e-12 0.5e-12 20 -jobs 1 -build $build]
    list [expr {abs([dict get $setup edge] - 195e-12) <= 2e-12}] [expr {abs([dict get $hold edge] - 10.5e-12) <= 2e-12}] \
        [llength [dict get $setup verdicts]] [llength [glob -directory [file join $build sweep setup_fall] session*]]
} -result {1 1 41 2}

cleanupTests
