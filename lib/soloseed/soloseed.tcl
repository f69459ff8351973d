package require Tcl 8.6

namespace eval ::soloseed {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

# the package by concern: characterisation, netlists, Liberty, the project's checks and the mismatch run
foreach part {
    char/commands liberty/liberty_reader char/kit char/corner char/refinement char/cell netlist/netlist netlist/cdl
    netlist/extraction char/deck mismatch/supervisor char/session char/cache char/measure char/grid
    liberty/liberty_writer liberty/power char/char checks/offset checks/pending checks/supply checks/verilog checks/paths checks/driven
    checks/refined checks/mapping checks/capacitance checks/ranges char/bisection char/latch char/power char/constraints
    checks/power checks/sweep mismatch/lanes mismatch/mc mismatch/stats mismatch/reference mismatch/reproduction
    mismatch/agreement checks/medians checks/kit_corners checks/temperature char/parameters checks/power_sta checks/power_medians
} {
    source [file join $::soloseed::home $part.tcl]
}

package provide soloseed 0.1
