package require Tcl 8.6

namespace eval ::soloseed {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach part {util liberty_reader kit corner cell netlist cdl extraction deck supervisor session cache measure grid liberty_writer char pending supply verilog paths refined mapping capacitance ranges bisection latch constraints sweep lanes mc stats reference reproduction agreement medians kit_corners temperature parameters} {
    source [file join $::soloseed::home $part.tcl]
}

package provide soloseed 0.1
