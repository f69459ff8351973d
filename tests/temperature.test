package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [file normalize [makeDirectory temperature_build[pid]]]
source [file join $root tests small_library.tcl]

# a results file that lists the corners given as extrapolated
proc results_listing {name corners} {
    set path [file join $::build $name.rst]
    soloseed::write_text $path "Results\n=======\n\n[join [lmap corner $corners {format "%s is extrapolated." $corner}] \n]\n"
    return $path
}

# a written library with the lines that match a pattern taken out
proc library_without {corner temperature pattern} {
    set path [write_small_library $::build $corner $temperature 1.6]
    set lines [lsearch -all -inline -not -regexp [split [soloseed::read_text $path] \n] $pattern]
    soloseed::write_text $path [join $lines \n]
    return $path
}

proc flagged_at {temperature} {
    soloseed::set_corner probe -process tt -temp $temperature -rails {VPWR 1.8 VGND 0}
    soloseed::corner_get extrapolated
}

# the models' range, both ends inside and a value just past either end outside
test flag-ends {-40 C and 125 C are not flagged, -40.01 C and 125.01 C are} -body {
    list [flagged_at -40] [flagged_at 125] [flagged_at -40.01] [flagged_at 125.01] [flagged_at 25]
} -output {*} -match glob -result {0 0 1 1 0}

test flag-printed {the run prints the note at a flagged corner and nothing at an end of the range} -body {
    flagged_at 125
    flagged_at 150
} -output "soloseed: probe at 150 C lies outside the models' range of -40 to 125 C, so its figures are extrapolated\n" -result 1

# the writer
test writer-flagged {a flagged library carries the note as its comment attribute and above its library group} -body {
    set text [soloseed::read_text [write_small_library $build hot_probe 150 1.6]]
    set note "hot_probe at 150 C lies outside the models' range of -40 to 125 C, so its figures are extrapolated"
    list [expr {[string first "/* $note */\nlibrary (" $text] >= 0}] [expr {[string first "comment : \"$note\";" $text] >= 0}]
} -output {*} -match glob -result {1 1}

test writer-end {a library at 125 C carries no note} -body {
    string match *extrapolated* [soloseed::read_text [write_small_library $build end_probe 125 1.6]]
} -output {*} -match glob -result 0

# the check
test check-flagged {a flagged library with its note, listed in the results, passes} -body {
    soloseed::check_temperature [write_small_library $build hot_probe 150 1.6] -results [results_listing listed hot_probe]
} -output {*hot_probe at 150 C is outside*} -match glob -result 1

test check-inside {a library at -40 C with no note passes, whatever the results list} -body {
    soloseed::check_temperature [write_small_library $build cold_probe -40 1.6] -results [results_listing none {}]
} -output {*} -match glob -result 0

test check-no-comment {a flagged library that lacks its comment attribute fails} -body {
    soloseed::check_temperature [library_without hot_probe 150 {^\s*comment :}] -results [results_listing listed hot_probe]
} -output {*} -returnCodes error -match glob -result {*fails comment_note for a corner outside*}

test check-no-header {a flagged library that lacks its header comment fails} -body {
    soloseed::check_temperature [library_without hot_probe 150 {^/\* hot_probe}] -results [results_listing listed hot_probe]
} -output {*} -returnCodes error -match glob -result {*fails header_note for a corner outside*}

test check-not-listed {a flagged library that the results do not list as extrapolated fails} -body {
    soloseed::check_temperature [write_small_library $build hot_probe 150 1.6] -results [results_listing other {ss_100C_1v60}]
} -output {*} -returnCodes error -match glob -result {*fails results for a corner outside*}

test check-stray-note {a library inside the range that says it is extrapolated fails} -body {
    set path [write_small_library $build warm_probe 100 1.6]
    set text [soloseed::read_text $path]
    soloseed::write_text $path [string map [list "library (" "/* warm_probe is extrapolated */\nlibrary ("] $text]
    soloseed::check_temperature $path -results [results_listing none {}]
} -output {*} -returnCodes error -match glob -result {*fails header_says for a corner inside*}

test check-no-results {a missing results file fails} -body {
    soloseed::check_temperature [write_small_library $build hot_probe 150 1.6] -results [file join $build nothing.rst]
} -returnCodes error -match glob -result {cannot read *nothing.rst*}

test check-no-temperature {a library without nom_temperature fails} -body {
    soloseed::check_temperature [library_without hot_probe 150 {nom_temperature}] -results [results_listing listed hot_probe]
} -output {*} -returnCodes error -match glob -result {*has no nom_temperature}

test check-garbled-temperature {a nom_temperature that is not a number fails} -body {
    set path [write_small_library $build hot_probe 150 1.6]
    soloseed::write_text $path [regsub {nom_temperature : [^;]+;} [soloseed::read_text $path] {nom_temperature : hot;}]
    soloseed::check_temperature $path -results [results_listing listed hot_probe]
} -output {*} -returnCodes error -match glob -result {*nom_temperature 'hot' is not a number}

cleanupTests
