package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory refined_build[pid]]
source [file join $root tests rc_hand.tcl]

proc setup_rc {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_corner test_corner -process tt -temp 25 -rails {VIN 1.2 VOUT 1.8 VGND 0}
    soloseed::define_cell rc_stage -netlist [file join $::cases rc_stage.spice] -area 1 \
        -kit_cell sky130_fd_sc_hd__lpflow_clkbufkapwr_2 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    soloseed::define_arc rc_stage -from A -to X -sense positive_unate -index_1 {0.01 0.02} -index_2 {0.001 0.002}
}

# hand delay and 20 to 80% transition of the rc stage in ns at a slew in ns
proc rc_hand {slew} {
    set tau 100e-12
    set ramp [expr {$slew * 1e-9 / 0.6}]
    list [expr {([rc_crossing $tau $ramp 0.5] - $ramp / 2) / 1e-9}] \
        [expr {([rc_crossing $tau $ramp 0.8] - [rc_crossing $tau $ramp 0.2]) / 1e-9}]
}

# a written library of the rc stage whose values are the hand ones, each figure scaled as asked
proc rc_library {name {scale {}}} {
    set tables {}
    foreach figure {cell_rise cell_fall rise_transition fall_transition} {
        set rows {}
        foreach slew {0.01 0.02} {
            lassign [rc_hand $slew] delay transition
            set value [expr {[string match cell_* $figure] ? $delay : $transition}]
            if {[dict exists $scale $figure]} {
                set value [expr {$value * [dict get $scale $figure]}]
            }
            lappend rows "\"$value, $value\""
        }
        append tables "                $figure (\"del_1_2_2\") \{\n" \
            "                    index_1 (\"0.01, 0.02\");\n                    index_2 (\"0.001, 0.002\");\n" \
            "                    values ([join $rows {, }]);\n                \}\n"
    }
    set text [string map [list @TABLES@ $tables] [soloseed::read_text [file join $::cases refined_rc.lib]]]
    set path [file join $::build $name.lib]
    soloseed::write_text $path $text
    return $path
}

# choice of the point
test pick-refined {an index value that the kit lacks is chosen} -body {
    soloseed::refined::pick {0.01 0.1 1} {0.01 0.04 0.07 0.1 1}
} -result {0.04 refined}

test pick-kit {with no value added, the middle one is chosen} -body {
    soloseed::refined::pick {0.01 0.1 1} {0.01 0.1 1}
} -result {0.1 kit}

test points-rc {the rc stage's refined slew and load, with its written values} -body {
    setup_rc
    set point [lindex [soloseed::refined::points [soloseed::liberty::read_library [rc_library plain]]] 0]
    list [dict get $point slew] [dict get $point load] [dict get $point kind] \
        [expr {abs([dict get $point values cell_rise] - [lindex [rc_hand 0.02] 0]) < 1e-9}]
} -result {0.02 0.001 {refined slew, refined load} 1}

# bound
proc judged {value simulated} {
    set point [dict create values [dict create cell_rise $value rise_transition 1.0]]
    dict get [lindex [soloseed::refined::judge $point [list [list rise $simulated 1.0]]] 0] miss
}

test judge-bound {5% of the simulated value: just past fails in both directions, just inside passes} -body {
    setup_rc
    list [judged 1.0499 1.0] [judged 0.9501 1.0] [judged 1.0501 1.0] [judged 0.9499 1.0]
} -result {0 0 1 1}

test judge-floor {2 ps below 40 ps: just past fails, just inside passes} -body {
    setup_rc
    list [judged 0.0219 0.020] [judged 0.0221 0.020] [judged 0.0181 0.020] [judged 0.0179 0.020]
} -result {0 1 0 1}

# second simulation against hand values
test check-rc-hand {the written hand values of the rc stage agree with the second simulation} -body {
    setup_rc
    soloseed::check_refined [rc_library plain] -jobs 1 -build $build
} -result 1 -match glob -output {*cell_rise written*}

test check-rc-double {a delay written twice too large fails} -body {
    setup_rc
    list [catch {soloseed::check_refined [rc_library double {cell_fall 2.0}] -jobs 1 -build $build} message] $message
} -result {1 {check_refined: 1 written value(s) differ from the second simulation by more than the bound}} \
    -match glob -output {*cell_fall written*MISS*}

test check-rc-swapped {delay and transition written in each other's place fail} -body {
    setup_rc
    set delay [lindex [rc_hand 0.02] 0]
    set transition [lindex [rc_hand 0.02] 1]
    set scale [dict create cell_rise [expr {$transition / $delay}] rise_transition [expr {$delay / $transition}]]
    catch {soloseed::check_refined [rc_library swapped $scale] -jobs 1 -build $build}
} -result 1 -match glob -output *MISS*

test check-undefined {a written cell that the flow does not define fails} -body {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    catch {soloseed::check_refined [rc_library plain] -jobs 1 -build $build}
} -result 1

test check-missing {a missing library fails} -body {
    setup_rc
    catch {soloseed::check_refined [file join $cases no_such.lib] -jobs 1 -build $build}
} -result 1

cleanupTests
