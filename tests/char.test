package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory char_build[pid]]]
source [file join $root tests char_record.tcl]

# at two passes the rc stage converges, the wide isolation grid misses on its last pass and rc_slow fails a point
test char-unchanged {run_char gives the recorded console, reports and decks, from ngspice and from the cache} -body {
    char_record $root $build
} -result [join [lrange [split [soloseed::read_text [file join $cases char_rc.expected]] \n] 1 end] \n]

test plan-jobs {a session the cache could not answer carries its point count and label} -body {
    set plans [dict create rc_stage {points {{id 0} {id 1} {id 2}} folder /run/rc_stage/pass2} \
        iso_good {points {{id 0}} folder /run/iso_good/pass2 cached {}}]
    soloseed::plan_jobs $plans "pass 2"
} -result {{rc_stage /run/rc_stage/pass2 3 {rc_stage pass 2}}}

cleanupTests
