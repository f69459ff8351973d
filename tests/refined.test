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

# the latch's clock arc
set sample [file join $root liberty sample soloseed_lpflow__tt_025C_1v80_sample.lib]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

proc setup_lpflow {} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_corner test_corner -process tt -temp 25 \
        -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.8 VPWRIN 1.8}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
        source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]
    }
}

# the sample cut down to the latch, with a command applied to the text of its clock arc
proc latch_library {name {change {}}} {
    set text [soloseed::read_text $::sample]
    lassign [soloseed::liberty::cell_text $text $::latch $::sample] group
    set split [string first "timing_type : rising_edge;" $group]
    set clock [string range $group $split end]
    if {$change ne ""} {
        set clock [{*}$change $clock]
    }
    set header [string range $text 0 [expr {[string first "    cell (" $text] - 1}]]
    set path [file join $::build $name.lib]
    soloseed::write_text $path "$header    [string range $group 0 [expr {$split - 1}]]$clock\n\}\n"
    return $path
}

proc drop_cell_fall {text} {
    regsub {cell_fall \([^)]*\) \{[^\}]*\}\s*} $text {}
}

proc clock_point {library} {
    foreach point [soloseed::refined::points [soloseed::liberty::read_library $library]] {
        if {[dict get $point type] eq "rising_edge"} {
            return $point
        }
    }
    error "no rising_edge point in $library"
}

# the stored and new data, the output edge measured and the steps in the order of their times
proc clock_steps {block} {
    regexp {@vport_in\[pwl\] = \[ ([^]]*) \]} $block -> enable
    regexp {@vport_data\[pwl\] = \[ ([^]]*) \]} $block -> data
    regexp {meas tran delay trig .* targ v\(net_out\) \S+ \S+ (rise|fall)=1} $block -> out_edge
    set changes {}
    foreach {name shape} [list enable $enable data $data] {
        for {set i 2} {$i < [llength $shape]} {incr i 2} {
            lassign [lrange $shape [expr {$i - 2}] [expr {$i + 1}]] t0 v0 t1 v1
            if {$v0 != $v1} {
                set step [expr {$name eq "data" ? "move" : ($v1 > $v0 ? "open" : "close")}]
                lappend changes [list $t0 $t1 $step]
            }
        }
    }
    set steps [expr {[lindex $enable 1] > 0.9 ? "store" : "held"}]
    set end 0
    foreach change [lsort -real -index 0 $changes] {
        lassign $change start finish step
        lappend steps [expr {$start >= $end ? $step : "$step-overlapping"}]
        set end $finish
    }
    list [expr {[lindex $data 1] > 0.9}] [expr {[lindex $data end] > 0.9}] $out_edge $steps
}

proc clock_log {markers} {
    join [concat SOLOSEED_LOADED $markers {{SOLOSEED_END points=2}}] \n
}

proc marker {point start end} {
    return "SOLOSEED_BEGIN point=$point\nSOLOSEED_PATH point=$point edge=rise delay=2.4e-10 slew=1.1e-10 level_start=$start level_end=$end"
}

proc clock_reduce {log} {
    set edges [soloseed::refined::clock_edges [clock_point $::sample]]
    set setup [dict create from in to out in_swing {0 1.8} out_swing {0 1.8}]
    soloseed::refined::reduce $edges $setup [dict create exit 0 log $log]
}

# within the bound of the written value of the edge, of the other edge's and of twice its own
proc told_apart {point found} {
    lassign $found out_edge delay transition
    set other [soloseed::paths::other_edge $out_edge]
    set values [dict get $point values]
    set result [list $out_edge]
    foreach simulated [list $delay $transition] written [list cell_$out_edge ${out_edge}_transition] \
            swapped [list cell_$other ${other}_transition] {
        foreach value [list [dict get $values $written] [dict get $values $swapped] [expr {2 * [dict get $values $written]}]] {
            lappend result [expr {abs($value - $simulated) <= [soloseed::arc_bound $simulated]}]
        }
    }
    return $result
}

test points-clock {the latch's rising_edge arc is among the points, at the middle of its kit index} -body {
    setup_lpflow
    set point [clock_point $sample]
    list [dict get $point from] [dict get $point to] [dict get $point slew] [dict get $point load] \
        [dict get $point kind] [dict get $point values cell_rise] [dict get $point values cell_fall]
} -result {SLEEP_B Q 0.122474 0.00900162 {kit slew, kit load} 0.242255 0.311611}

test clock-edges {a stored 0 opened on a 1 rises and a stored 1 opened on a 0 falls, both on a rising enable} -body {
    setup_lpflow
    lmap edge [soloseed::refined::clock_edges [clock_point $sample]] {
        list [dict get $edge stored] [dict get $edge new] [dict get $edge in_edge] [dict get $edge out_edge] \
            [dict get $edge expected]
    }
} -result {{0 1 rise rise 0.242255} {1 0 rise fall 0.311611}}

test clock-deck {each point of the clock deck stores, closes, moves the data and opens, and measures its own edge} -body {
    setup_lpflow
    set text [lindex [soloseed::refined::deck [clock_point $sample]] 0]
    set blocks [lrange [split [string map {"echo SOLOSEED_BEGIN" \x01} $text] \x01] 1 end]
    lmap block $blocks {clock_steps $block}
} -result {{0 1 rise {store close move open}} {1 0 fall {store close move open}}}

test clock-missing-table {a clock arc without cell_fall fails} -body {
    setup_lpflow
    soloseed::refined::points [soloseed::liberty::read_library [latch_library no_fall drop_cell_fall]]
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_inputisolatch_1: the arc SLEEP_B to Q has no cell_fall table}

test clock-reduce {both clock points settle and are reduced to their own output edges} -body {
    setup_lpflow
    lmap found [clock_reduce [clock_log [list [marker 0 0 1.8] [marker 1 1.8 0]]]] {
        lassign $found out_edge delay transition
        format "%s %.3f %.3f" $out_edge $delay $transition
    }
} -result {{rise 0.240 0.110} {fall 0.240 0.110}}

test clock-swapped {a point that falls where a stored 0 should rise fails} -body {
    setup_lpflow
    clock_reduce [clock_log [list [marker 0 1.8 0] [marker 1 0 1.8]]]
} -returnCodes error -result {out is at 1.8 V at level_start, not settled at its low rail}

test clock-garbled {a garbled marker fails} -body {
    setup_lpflow
    clock_reduce [clock_log [list [marker 0 0 1.8] "SOLOSEED_BEGIN point=1\nSOLOSEED_PATH point=1 edge=rise delay 2.4e-10"]]
} -returnCodes error -result {ngspice failed at point 1: garbled marker line: SOLOSEED_PATH point=1 edge=rise delay 2.4e-10}

test clock-missing-marker {a missing marker fails} -body {
    setup_lpflow
    clock_reduce [clock_log [list [marker 0 0 1.8] "SOLOSEED_BEGIN point=1"]]
} -returnCodes error -result {ngspice failed at point 1: point 1: no SOLOSEED_PATH marker for edge rise}

test check-latch {the sample's latch passes, and its clock delays and transitions match the written edge, not the other or twice} -body {
    setup_lpflow
    set library [latch_library latch]
    set count [soloseed::check_refined $library -jobs 2 -build $build]
    set log [soloseed::read_text [file join $build refined test_corner $latch SLEEP_B-Q session.log]]
    set point [clock_point $library]
    list $count {*}[lmap found [clock_reduce $log] {told_apart $point $found}]
} -result {2 {rise 1 0 0 1 0 0} {fall 1 0 0 1 0 0}} -match glob \
    -output {*SLEEP_B to Q (rising_edge) at slew 0.122474, load 0.00900162 (kit slew, kit load): cell_rise written 0.242255,*}

cleanupTests
