package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

soloseed::set_kit sky130A -library sky130_fd_sc_hd
soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib

# every corner differs, and the rows are not linear in either axis
set table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
    values {{0.02 0.12 0.18} {-0.14 -0.05 0.01} {-0.32 -0.24 -0.19}}}

# a plain bilinear interpolation, written out apart from the package's
proc hand {x0 x1 y0 y1 f00 f01 f10 f11 x y} {
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    expr {$f00 + $u * ($f10 - $f00) + $v * ($f01 - $f00) + $u * $v * ($f11 - $f10 - $f01 + $f00)}
}

proc near {a b} {
    expr {abs($a - $b) < 1e-12}
}

test lookup-grid {a grid point gives its own value} -body {
    list [soloseed::constraints::lookup $table 0.5 1.5] [soloseed::constraints::lookup $table 1.5 0.01]
} -result {0.01 -0.32}

test lookup-first {off the grid in both axes, in the first intervals} -body {
    near [soloseed::constraints::lookup $table 0.1 0.3] [hand 0.01 0.5 0.01 0.5 0.02 0.12 -0.14 -0.05 0.1 0.3]
} -result 1

test lookup-last {off the grid in both axes, in the last intervals} -body {
    near [soloseed::constraints::lookup $table 1.2 0.9] [hand 0.5 1.5 0.5 1.5 -0.05 0.01 -0.24 -0.19 1.2 0.9]
} -result 1

test lookup-axes {swapping the related and constrained slews gives another value} -body {
    expr {abs([soloseed::constraints::lookup $table 0.3 1.2] - [soloseed::constraints::lookup $table 1.2 0.3]) > 0.1}
} -result 1

test lookup-outside {a slew beyond the index fails} -body {
    soloseed::constraints::lookup $table 2.0 0.5
} -returnCodes error -result {2.0 lies outside the index 0.01 to 1.5}

test lookup-one-axis {a pulse width over one axis, off the grid and in the last interval} -body {
    set pulse {index_1 {0.01 0.5 1.5} index_2 {} values {0.16 0.157 0.125}}
    list [near [soloseed::constraints::lookup $pulse 1.0] [expr {0.157 + 0.5 * (0.125 - 0.157)}]] \
        [near [soloseed::constraints::lookup $pulse 0.2] [expr {0.16 + (0.19 / 0.49) * (0.157 - 0.16)}]]
} -result {1 1}

# reduction of bisection markers
proc marker {value {status 1}} {
    set resolution [expr {4e-10 / 4096}]
    dict create value $value low [expr {$value - $resolution}] status $status reference 0 \
        bracket_low -2e-10 bracket_high 2e-10
}

test reduce-edges {both edges in library units, each with its resolution} -body {
    set found [dict create {3 rise} [dict create fields [marker 1e-11]] {3 fall} [dict create fields [marker -5e-11]]]
    set values [soloseed::constraints::reduce {id 3} $found]
    list [format %.4f [dict get $values rise]] [format %.4f [dict get $values fall]] [format %.3g [dict get $values rise_resolution]]
} -result {0.0100 -0.0500 9.77e-05}

test reduce-missing-edge {a point without its falling edge fails} -body {
    soloseed::constraints::reduce {id 3} [dict create {3 rise} [dict create fields [marker 1e-11]]]
} -returnCodes error -result {no bisection of the fall edge}

test reduce-failed-bracket {a bracket that did not straddle fails the point, naming the edge} -body {
    set found [dict create {3 rise} [dict create fields [marker 1e-11 0]] {3 fall} [dict create fields [marker -5e-11]]]
    soloseed::constraints::reduce {id 3} $found
} -returnCodes error -match glob -result {rise edge: the bracket * does not straddle the answer, even widened}

test tables-pulse {a pulse width takes the wider edge, whichever it is} -body {
    set constraint {index_1 {0.01 0.5} index_2 {}}
    set found [dict create {0.01 {}} {rise 0.16 fall 0.07} {0.5 {}} {rise 0.05 fall 0.15}]
    soloseed::constraints::tables $constraint $found
} -result {rise_constraint {0.16 0.15}}

test tables-setup {setup rows run over the related slew and columns over the constrained one} -body {
    set constraint {index_1 {0.01 0.5} index_2 {0.01 1.5}}
    set found [dict create {0.01 0.01} {rise 1 fall 5} {0.01 1.5} {rise 2 fall 6} {0.5 0.01} {rise 3 fall 7} {0.5 1.5} {rise 4 fall 8}]
    soloseed::constraints::tables $constraint $found
} -result {rise_constraint {{1 2} {3 4}} fall_constraint {{5 6} {7 8}}}

cleanupTests
