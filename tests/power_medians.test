package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory power_medians_build[pid]]
set written [file join $cases power_medians_written.lib]
set kit [file join $cases power_medians_kit.lib]

# a copy of a case with text replaced; a replacement that finds nothing would test the case itself
proc variant {name path replacements} {
    set text [soloseed::read_text $path]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set copy [file join $::build $name]
    soloseed::write_text $copy $changed
    return $copy
}

# by hand, errors of the written sum over the power pins against the kit, in percent:
# cell_a leakage 20, 10, 5 and 40 (median 15); energy of arc A 10, 30, 5 and 20, of arc B 25, 25, 12.5 and 12.5
# (median 16.25); cell_b leakage 25 and 25, energy 30, 5 and 10; all leakage 22.5 of six, all energy 12.5 of eleven
set hand {{cell_a 4 15.00 8 16.25} {cell_b 2 25.00 3 10.00} {all 6 22.50 11 12.50}}

test power-medians-hand {per-cell and overall medians against hand values, odd and even counts} -body {
    soloseed::kit_power_medians $written $kit
} -result $hand

test power-medians-order {the kit's states in another order give the same medians} -body {
    set first "value : 2.0000000000;\n            when : \"A&B\";"
    set last "value : 1.0000000000;\n            when : \"!A&!B\";"
    soloseed::kit_power_medians $written [variant order.lib $kit [list $first $last $last $first]]
} -result $hand

test power-medians-when-order {the terms of a written when in another order, with spaces, match the kit's state} -body {
    soloseed::kit_power_medians [variant when.lib $written {{"B&!A"} {"!A & B"} {"A&B"} {"B&A"}}] $kit
} -result $hand

test power-medians-missing-state {a kit state that the written library lacks fails with its name} -body {
    soloseed::kit_power_medians [variant state.lib $written {{"!A&!B"} {"!B"}}] $kit
} -returnCodes error -match glob -result {*state.lib: cell_a has no leakage_power for the kit's state '!A&!B'}

test power-medians-point-within {a written index 1e-5 off the kit's, relatively, still matches} -body {
    soloseed::kit_power_medians [variant within.lib $written {0.02305060 0.02305080}] $kit
} -result $hand

test power-medians-missing-point {a kit point just past the match has no written value and fails} -body {
    soloseed::kit_power_medians [variant point.lib $written {0.02305060 0.02305090}] $kit
} -returnCodes error -match glob -result {*point.lib:*: cell_b Y internal_power of A: rise_power has no point at the kit's slew 0.02305058, load 0.0005}

test power-medians-missing-arc {a kit arc whose related pin has no written group fails} -body {
    soloseed::kit_power_medians [variant arc.lib $written {{related_pin : "B"} {related_pin : "C"}}] $kit
} -returnCodes error -match glob -result {*arc.lib: cell_a X has no internal_power of related pin B}

test power-medians-twice {two written groups of one arc on one power pin fail} -body {
    set kapwr "related_pin : \"A\";\n                related_pg_pin : \"KAPWR\";"
    set vpwr "related_pin : \"A\";\n                related_pg_pin : \"VPWR\";"
    soloseed::kit_power_medians [variant twice.lib $written [list $kapwr $vpwr]] $kit
} -returnCodes error -match glob -result {*twice.lib:*: cell_a X internal_power of A: a second group on 'VPWR'}

test power-medians-garbled-leakage {a written leakage value that is no number fails} -body {
    soloseed::kit_power_medians [variant garbled.lib $written {{value : 0.6;} {value : 0.6x;}}] $kit
} -returnCodes error -match glob -result {*garbled.lib:*: leakage_power has value '0.6x', not a number}

test power-medians-garbled-table {a kit energy that is no number fails} -body {
    soloseed::kit_power_medians $written [variant garbled_kit.lib $kit {35.0000000000 35.0O00000000}]
} -returnCodes error -match glob -result {*garbled_kit.lib:*: '35.0O00000000' is not a number}

test power-medians-units {each unit that differs between the libraries fails} -body {
    set messages {}
    foreach {name replacements} {
        leakage.lib {"1nW" "1pW"} voltage.lib {"1V" "1mV"} load.lib {{(1.0000000, "pf")} {(1.0000000, "ff")}}
    } {
        catch {soloseed::kit_power_medians [variant $name $written $replacements] $kit} message
        lappend messages [lindex $message 0]
    }
    return $messages
} -result {leakage_power_unit voltage_unit capacitive_load_unit}

test power-medians-unit-scale {a unit written otherwise but equal passes} -body {
    soloseed::kit_power_medians [variant milli.lib $written {{"1nW"} {"0.001uW"}}] $kit
} -result $hand

test power-medians-unit-garbled {a unit that is not understood fails} -body {
    soloseed::kit_power_medians $written [variant unit.lib $kit {{"1nW"} {"1 nanowatt"}}]
} -returnCodes error -match glob -result {*unit.lib: leakage_power_unit '1 nanowatt' is not understood}

test power-medians-unit-missing {a library without a unit fails} -body {
    soloseed::kit_power_medians $written [variant no_unit.lib $kit {{voltage_unit : "1V";} {}}]
} -returnCodes error -match glob -result {*no_unit.lib: the library has no voltage_unit}

test power-medians-kit-zero {a kit value of 0 fails, as no error can be taken of it} -body {
    set state "value : 2.0000000000;\n            when : \"A\";"
    soloseed::kit_power_medians $written [variant zero.lib $kit [list $state [string map {2.0 0.0} $state]]]
} -returnCodes error -match glob -result {*zero.lib:*: cell_b leakage 'A': the kit's value is 0, so no error can be taken}

test power-medians-no-kit-cell {a written cell that the kit lacks fails} -body {
    soloseed::kit_power_medians [variant cell.lib $written {{cell ("cell_b")} {cell ("cell_c")}}] $kit
} -returnCodes error -match glob -result {*power_medians_kit.lib: no cell cell_c}

test power-medians-missing-file {a missing library fails} -body {
    soloseed::kit_power_medians $written [file join $build nokit.lib]
} -returnCodes error -match glob -result {cannot read *nokit.lib}

test power-medians-flow {the flow prints the figures as a table} -body {
    exec [info nameofexecutable] [file join $root bin soloseed] [file join $root flows kit_power_medians.tcl] \
        -D library=$written -D kit_library=$kit
} -result [join [list [join {cell leakage_states leakage_median_pct energy_points energy_median_pct} \t] \
    {*}[lmap row $hand {join $row \t}]] \n]

cleanupTests
