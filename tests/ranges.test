package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory ranges_build[pid]]
soloseed::set_kit sky130A -library sky130_fd_sc_hd
soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib

proc case {name} {
    file join $::cases $name
}

proc planted {from to} {
    set path [file join $::build planted.lib]
    soloseed::write_text $path [string map [list $from $to] [soloseed::read_text [case ranges_shifters.lib]]]
    return $path
}

proc edges {args} {
    set edges {a {delay 1e-10 level_start 0 level_end 1.8} b {delay 2e-10 level_start 1.8 level_end 0}}
    foreach {edge key value} $args {
        dict set edges $edge $key $value
    }
    return $edges
}

proc define_shifter {range} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::define_cell options_iso -netlist [case options_iso.spice] -area 6.25 \
        -pg_pins {{VPWR primary_power VPWR VPB} {VGND primary_ground} {VPB nwell} {VNB pwell}} \
        -pins {{A input VPB VGND} {SLEEP input VPWR VGND} {X output VPWR VGND}} \
        -functions {X "(A) | (SLEEP)"} \
        -level_shifter [list type LH data A input_voltage_range $range output_voltage_range {1.2 2.1} source test]
}

# the level shifters of a written library
test shifters-read {a level shifter is read with its data pin and ranges, other cells are passed over} -body {
    soloseed::ranges::shifters [case ranges_shifters.lib]
} -result {shifter {data A level LOWLVPWR input {1.2 2.1} output {1.6 2.0}}}

test shifters-no-range {a level shifter without an input_voltage_range fails} -body {
    soloseed::ranges::shifters [planted "input_voltage_range (1.2000000, 2.1000000);" ""]
} -returnCodes error -match glob -result {*level shifter shifter has 0 input_voltage_range attributes}

test shifters-falling-range {a falling output_voltage_range fails} -body {
    soloseed::ranges::shifters [planted "output_voltage_range (1.6000000, 2.0000000);" "output_voltage_range (2.0, 1.6);"]
} -returnCodes error -match glob -result {*output_voltage_range of shifter is not a rising pair}

test shifters-garbled-range {a range that is not two numbers fails} -body {
    soloseed::ranges::shifters [planted "input_voltage_range (1.2000000, 2.1000000);" "input_voltage_range (1.2, high);"]
} -returnCodes error -match glob -result {*}

test shifters-no-level {a data pin without input_signal_level fails} -body {
    soloseed::ranges::shifters [planted {input_signal_level : "LOWLVPWR";} ""]
} -returnCodes error -match glob -result {*needs one level_shifter_data_pin with an input_signal_level}

test shifters-none {check_ranges on a library with no level shifter fails} -body {
    soloseed::check_ranges [case capacitance_iso.lib] -build $build
} -returnCodes error -match glob -result {check_ranges: * holds no level shifter}

test shifters-missing-file {a missing library fails} -body {
    soloseed::ranges::shifters [case no_such.lib]
} -returnCodes error -match glob -result {cannot read *no_such.lib}

# output levels and delays at each end
test judge-good {clean edges of a positive-unate arc pass} -body {
    soloseed::ranges::judge positive_unate {0 1.8} [edges]
} -result {}

test judge-end-limits {an end level just past 10% of the swing fails, just inside passes} -body {
    list [llength [soloseed::ranges::judge positive_unate {0 1.8} [edges a level_end 1.619]]] \
        [llength [soloseed::ranges::judge positive_unate {0 1.8} [edges a level_end 1.621]]] \
        [llength [soloseed::ranges::judge positive_unate {0 1.8} [edges b level_end 0.181]]] \
        [llength [soloseed::ranges::judge positive_unate {0 1.8} [edges b level_end 0.179]]]
} -result {1 0 1 0}

test judge-start-limit {a start level just past 10% of the swing fails} -body {
    soloseed::ranges::judge positive_unate {0 1.8} [edges a level_start 0.181]
} -result {{output rise starts at 0.181 V and ends at 1.800 V, not at 0.000 V and 1.800 V}}

test judge-swing {levels are judged against the output's own swing} -body {
    list [llength [soloseed::ranges::judge positive_unate {0 1.2} [edges]]] \
        [llength [soloseed::ranges::judge positive_unate {0 1.2} [edges a level_end 1.2 b level_start 1.2]]]
} -result {2 0}

test judge-delay {a delay of zero or less fails} -body {
    soloseed::ranges::judge positive_unate {0 1.8} [edges b delay -1e-12]
} -result {{output fall has the delay -1e-12 s}}

test judge-sense {the edges of a positive-unate arc fail as a negative-unate one, and back} -body {
    set inverted [edges a level_start 1.8 a level_end 0 b level_start 0 b level_end 1.8]
    list [llength [soloseed::ranges::judge negative_unate {0 1.8} [edges]]] \
        [llength [soloseed::ranges::judge negative_unate {0 1.8} $inverted]] \
        [llength [soloseed::ranges::judge positive_unate {0 1.8} $inverted]]
} -result {2 0 2}

test judge-missing-field {an edge without a level fails} -body {
    soloseed::ranges::judge positive_unate {0 1.8} [dict remove [edges] b]
} -returnCodes error -result {no measurement of edge b}

test judge-garbled-field {a level that is no number fails} -body {
    soloseed::ranges::judge positive_unate {0 1.8} [edges a level_end high]
} -returnCodes error -result {edge a has no number for level_end}

# the end at the corner's own rail against the written table
test table-delays {the first grid point of each table, in seconds} -body {
    set written [soloseed::liberty::read_library [case ranges_shifters.lib]]
    lmap {edge value} [soloseed::ranges::table_delays $written shifter A] {format "%s %.4g" $edge $value}
} -result {{rise 1.5e-10} {fall 3.1e-10}}

test table-no-arc {a data pin with no arc in the written library fails} -body {
    set written [soloseed::liberty::read_library [case ranges_shifters.lib]]
    soloseed::ranges::table_delays $written shifter B
} -returnCodes error -result {shifter: the written library has no arc from B}

test table-limits {a difference just past 0.1 ps fails, just inside passes} -body {
    set table {rise 1.5e-10 fall 3.1e-10}
    list [llength [soloseed::ranges::compare_table {rise 1.5011e-10 fall 3.1e-10} $table]] \
        [llength [soloseed::ranges::compare_table {rise 1.5009e-10 fall 3.1e-10} $table]] \
        [llength [soloseed::ranges::compare_table {rise 1.5e-10 fall 3.0989e-10} $table]]
} -result {1 0 1}

test table-swapped {swapped edges fail in both orders} -body {
    list [llength [soloseed::ranges::compare_table {rise 3.1e-10 fall 1.5e-10} {rise 1.5e-10 fall 3.1e-10}]] \
        [llength [soloseed::ranges::compare_table {rise 1.5e-10 fall 3.1e-10} {rise 3.1e-10 fall 1.5e-10}]]
} -result {2 2}

test table-missing {a missing edge fails} -body {
    soloseed::ranges::compare_table {rise 1.5e-10} {rise 1.5e-10 fall 3.1e-10}
} -returnCodes error -result {no simulated delay for the output fall}

# the corner's own rails against the declared ranges
test corner-limits {an input rail just outside the range fails, at its end passes} -setup {
    set saved_corner $::soloseed::corner
} -body {
    define_shifter {1.2 2.1}
    soloseed::set_corner test -process tt -temp 25 -rails {VPWR 1.8 VGND 0 VPB 1.19 VNB 0}
    set outside [soloseed::ranges::corner_faults options_iso {data A input {1.2 2.1} output {1.2 2.1}}]
    soloseed::set_corner test -process tt -temp 25 -rails {VPWR 1.8 VGND 0 VPB 1.2 VNB 0}
    set inside [soloseed::ranges::corner_faults options_iso {data A input {1.2 2.1} output {1.2 2.1}}]
    list $outside $inside
} -cleanup {
    set ::soloseed::corner $saved_corner
} -result {{{options_iso: the corner puts the input rail at 1.190 V, outside the input_voltage_range 1.2 to 2.1 V}} {}}

test corner-output {a main rail above the output range fails} -setup {
    set saved_corner $::soloseed::corner
} -body {
    define_shifter {1.2 2.1}
    soloseed::set_corner test -process tt -temp 25 -rails {VPWR 2.11 VGND 0 VPB 1.5 VNB 0}
    soloseed::ranges::corner_faults options_iso {data A input {1.2 2.1} output {1.2 2.1}}
} -cleanup {
    set ::soloseed::corner $saved_corner
} -result {{options_iso: the corner puts the output rail at 2.110 V, outside the output_voltage_range 1.2 to 2.1 V}}

test input-rail {the data pin's rail is the one that the rail map wires, and must match the library's level} -body {
    define_shifter {1.2 2.1}
    list [soloseed::ranges::input_rail options_iso A VPB] [catch {soloseed::ranges::input_rail options_iso A LOWLVPWR} message] $message
} -result {VPB 1 {options_iso: the library gives A the input_signal_level LOWLVPWR, the definition VPB}}

cleanupTests
