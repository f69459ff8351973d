package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory writer_build[pid]]]

source [file join $root tests small_library.tcl]

# the nominal and operating conditions of a small library written at a corner
proc written_header {corner temperature vpwr} {
    set path [write_small_library $::build $corner $temperature $vpwr]
    set facts {}
    foreach line [split [soloseed::read_text $path] \n] {
        if {[regexp {^\s*(nom_voltage|nom_temperature|nom_process|process|voltage|temperature) : ([^;]+);} $line -> key value]} {
            lappend facts $key $value
        }
    }
    return $facts
}

test writer-nominal-corner {nominal and operating conditions come from the corner, not from a header at 1.8 V and 25 C} -body {
    written_header hot_corner 100 1.6
} -output {*} -match glob -result {nom_process 1.0000000 nom_temperature 100.0000000 nom_voltage 1.6000000 process 1.0000000 temperature 100.0000000 voltage 1.6000000}

test writer-nominal-header-equal {a corner equal to the header's nominal conditions writes them unchanged} -body {
    written_header tt_corner 25 1.8
} -output {*} -match glob -result {nom_process 1.0000000 nom_temperature 25.0000000 nom_voltage 1.8000000 process 1.0000000 temperature 25.0000000 voltage 1.8000000}

cleanupTests
