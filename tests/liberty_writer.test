package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [file normalize [makeDirectory writer_build[pid]]]

# one buffer with a made-up 2 by 2 table, so the writer runs without a simulation
proc written_header {corner temperature vpwr} {
    soloseed::read_liberty_header [file join $::cases small_header.lib]
    soloseed::define_cell rc_stage -netlist [file join $::cases rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc rc_stage -from A -to X -sense positive_unate -index_1 {0.01 0.1} -index_2 {0.001 0.01}
    soloseed::set_corner $corner -process tt -temp $temperature -rails [list VIN 1.2 VOUT $vpwr VPWR $vpwr VGND 0]
    set table {{0.1 0.2} {0.3 0.4}}
    set arc [dict create index_1 {0.01 0.1} index_2 {0.001 0.01} tables [dict create cell_rise $table \
        cell_fall $table rise_transition $table fall_transition $table]]
    dict set soloseed::results $corner rc_stage [dict create arcs [list $arc] capacitance {A {0.001 0.001}} \
        clamp {} constraints {}]
    set path [file join $::build $corner.lib]
    soloseed::write_liberty $path -cells rc_stage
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
