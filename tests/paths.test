package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set cases [file join $root tests cases]
set build [makeDirectory paths_build[pid]]
source [file join $root tests rc_hand.tcl]

proc case {name} {
    file join $::cases $name
}

proc setup_corner {rails} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    set ::soloseed::paths::paths {}
    set ::soloseed::paths::path_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::read_limits [file join $::root signoff soloseed.limits.toml]
    soloseed::set_corner test_corner -process tt -temp 25 -rails $rails
}

proc define_rc {} {
    soloseed::define_cell rc_stage -netlist [case rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
}

# a plain bilinear interpolation, written out apart from the package's
proc hand_lookup {index_1 index_2 values x y} {
    foreach {axis value name} [list $index_1 $x i $index_2 $y j] {
        set k 0
        while {$k < [llength $axis] - 2 && $value > [lindex $axis [expr {$k + 1}]]} {
            incr k
        }
        set $name $k
    }
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 [expr {$j + 1}]]
    set left [expr {[lindex $values $i $j] + ($y - $y0) / ($y1 - $y0) * ([lindex $values $i [expr {$j + 1}]] - [lindex $values $i $j])}]
    set right [expr {[lindex $values [expr {$i + 1}] $j] + ($y - $y0) / ($y1 - $y0) * ([lindex $values [expr {$i + 1}] [expr {$j + 1}]] - [lindex $values [expr {$i + 1}] $j])}]
    expr {$left + ($x - $x0) / ($x1 - $x0) * ($right - $left)}
}

proc small_table {written cell pin name} {
    set arc [lindex [dict get $written cells $cell pins $pin arcs] 0]
    set table [dict get $arc tables $name]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
}

# the chain buf_t then inv_t by hand: a rising input gives a rising n1 and a falling out
proc hand_chain {slew load} {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set n1_load [expr {0.003 + 0.003}]
    set first [hand_lookup {*}[small_table $written buf_t X cell_rise] $slew $n1_load]
    set transition [hand_lookup {*}[small_table $written buf_t X rise_transition] $slew $n1_load]
    set second [hand_lookup {*}[small_table $written inv_t Y cell_fall] $transition $load]
    expr {$first + $second}
}

proc chain_path {load} {
    dict create netlist [soloseed::verilog::read_netlist [case paths_chain.v]] from in to out load $load
}

proc near {a b share} {
    expr {abs($a - $b) <= $share * abs($b)}
}

# verilog reader
test verilog-read {ports, wires and named connections of a flat netlist} -body {
    set netlist [soloseed::verilog::read_netlist [case paths_chain.v]]
    list [dict get $netlist module] [dict get $netlist ports] [dict get $netlist wires] \
        [lmap instance [dict get $netlist instances] {list [dict get $instance name] [dict get $instance connections]}]
} -result {paths_chain {in input out output} {n1 side_y} {{u1 {A in X n1}} {u2 {A n1 Y out}} {side {A n1 Y side_y}}}}

test verilog-comments {block and line comments are skipped} -body {
    lmap instance [dict get [soloseed::verilog::read_netlist [case paths_rc.v]] instances] {dict get $instance cell}
} -result rc_stage

test verilog-garbled {a missing endmodule, an undeclared net, a bus, positional pins and a port with no direction fail} -body {
    lmap name {verilog_no_endmodule.v verilog_undeclared.v verilog_bus.v verilog_positional.v verilog_no_direction.v} {
        list [catch {soloseed::verilog::read_netlist [case $name]} message] [regexp {verilog_\w+\.v} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test verilog-missing {a missing netlist fails} -body {
    list [catch {soloseed::verilog::read_netlist [case no_such_netlist.v]} message] $message
} -match glob -result {1 {cannot read *no_such_netlist.v}}

# lookup by hand
test lookup-chain {the chain's arrival from the written tables, off the grid in both axes and in the last intervals} -body {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set path [chain_path 0.05]
    set chain [soloseed::paths::trace $written [dict get $path netlist] in out]
    lassign [soloseed::paths::lookup_arrival $written [dict get $path netlist] $chain out 0.05 0.4 rise] arrival edge
    list [llength $chain] $edge [near $arrival [hand_chain 0.4 0.05] 1e-12]
} -result {2 fall 1}

test lookup-edge-capacitance {a falling net takes fall_capacitance, so the falling input gives another arrival} -body {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set path [chain_path 0.05]
    set chain [soloseed::paths::trace $written [dict get $path netlist] in out]
    lassign [soloseed::paths::lookup_arrival $written [dict get $path netlist] $chain out 0.05 0.4 rise] rise
    lassign [soloseed::paths::lookup_arrival $written [dict get $path netlist] $chain out 0.05 0.4 fall] fall edge
    list $edge [expr {abs($rise - $fall) > 0.01}] \
        [soloseed::paths::net_load $written [dict get $path netlist] n1 rise] \
        [soloseed::paths::net_load $written [dict get $path netlist] n1 fall]
} -result {rise 1 0.006 0.004}

test lookup-outside {a slew beyond the written index fails rather than extrapolating} -body {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set path [chain_path 0.05]
    set chain [soloseed::paths::trace $written [dict get $path netlist] in out]
    catch {soloseed::paths::lookup_arrival $written [dict get $path netlist] $chain out 0.05 2.0 rise}
} -result 1

test lookup-unknown-cell {a cell that the written library does not hold fails} -body {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    list [catch {soloseed::paths::trace $written [soloseed::verilog::read_netlist [case paths_rc.v]] in out} message] $message
} -match glob -result {1 {cell rc_stage is not in the written library*}}

proc sta_of {arrival edge} {
    dict create [list 0.4 rise] [dict create out_edge $edge arrival $arrival]
}

test lookup-bound {OpenSTA just inside 0.1% of the lookup passes, and just past it fails in both directions} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set hand [hand_chain 0.4 0.05]
    lmap share {0.00099 -0.00099 0.00101 -0.00101} {
        catch {soloseed::paths::check_lookup $written [chain_path 0.05] [sta_of [expr {$hand / (1 + $share)}] fall]}
    }
} -result {0 0 1 1}

test lookup-swapped-edge {an OpenSTA arrival for the other output edge fails} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    list [catch {soloseed::paths::check_lookup $written [chain_path 0.05] [sta_of [hand_chain 0.4 0.05] rise]} message] $message
} -match glob -result {1 {*written tables give fall*OpenSTA rise*}}

# OpenSTA and SDF on the small library
test sta-chain {OpenSTA times the chain as the lookup does, and its SDF reads back fully annotated} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    set path [chain_path 0.05]
    set values [soloseed::paths::sta_values [case paths_small.lib] [dict merge $path {case {} slews {0.4 0.05}}] $build]
    set text [soloseed::paths::run_sta [file join $root sta path.tcl] $build chain $values]
    set sta [soloseed::paths::arrivals $text STA {0.4 0.05}]
    soloseed::paths::check_lookup $written $path $sta
    soloseed::paths::check_sdf $values $build $sta {0.4 0.05}
    list [dict size $sta] [near [dict get $sta {0.4 rise} arrival] [hand_chain 0.4 0.05] 1e-5]
} -result {4 1}

# two libraries holding one cell: inv_t loads n1 twice as much in the second
proc heavier_library {} {
    set text [soloseed::read_text [case paths_small.lib]]
    set text [string map {"rise_capacitance : 0.003;" "rise_capacitance : 0.006;"} $text]
    set path [file join $::build paths_heavier.lib]
    soloseed::write_text $path [string map {paths_small paths_heavier} $text]
    return $path
}

test libraries-last {a cell held by two libraries is taken from the last, in both orders} -body {
    set heavier [heavier_library]
    list [dict get [soloseed::paths::read_libraries [list [case paths_small.lib] $heavier]] cells inv_t pins A rise_capacitance] \
        [dict get [soloseed::paths::read_libraries [list $heavier [case paths_small.lib]]] cells inv_t pins A rise_capacitance]
} -result {0.006 0.003}

test libraries-template {a template whose variables differ between libraries fails} -body {
    set text [soloseed::read_text [case paths_small.lib]]
    set swapped [file join $build paths_swapped.lib]
    soloseed::write_text $swapped [string map {"variable_1 : input_net_transition;" "variable_1 : total_output_net_capacitance;"
        "variable_2 : total_output_net_capacitance;" "variable_2 : input_net_transition;"} $text]
    soloseed::paths::read_libraries [list [case paths_small.lib] $swapped]
} -returnCodes error -match glob -result {template del_1_3_3 has variables *}

test libraries-opensta {OpenSTA times a cell held by two libraries from the last one read, as the lookup does} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set heavier [heavier_library]
    set path [chain_path 0.05]
    set arrivals {}
    foreach libraries [list [list [case paths_small.lib] $heavier] [list $heavier [case paths_small.lib]]] {
        set values [soloseed::paths::sta_values $libraries [dict merge $path {case {} slews 0.4}] $build]
        set sta [soloseed::paths::arrivals [soloseed::paths::run_sta [file join $root sta path.tcl] $build two $values] STA 0.4]
        soloseed::paths::check_lookup [soloseed::paths::read_libraries $libraries] $path $sta
        lappend arrivals [dict get $sta {0.4 rise} arrival]
    }
    expr {[lindex $arrivals 0] > [lindex $arrivals 1]}
} -result 1

test sta-missing-library {OpenSTA on a library that does not exist fails} -body {
    set values [soloseed::paths::sta_values [case no_such.lib] [dict merge [chain_path 0.05] {case {} slews 0.4}] $build]
    catch {soloseed::paths::arrivals [soloseed::paths::run_sta [file join $root sta path.tcl] $build missing $values] STA 0.4}
} -result 1

set good_sta {
SOLOSEED_STA slew=0.04 in_edge=rise out_edge=rise arrival=0.157916
SOLOSEED_STA slew=0.04 in_edge=fall out_edge=fall arrival=0.258577
}

test arrivals-read {one arrival for each slew and input edge} -body {
    soloseed::paths::arrivals $good_sta STA 0.04
} -result {{0.04 rise} {out_edge rise arrival 0.157916} {0.04 fall} {out_edge fall arrival 0.258577}}

test arrivals-missing {a slew or an input edge with no arrival fails} -body {
    list [catch {soloseed::paths::arrivals $good_sta STA {0.04 0.5}}] \
        [catch {soloseed::paths::arrivals [lindex [split [string trim $good_sta] \n] 0] STA 0.04}] \
        [catch {soloseed::paths::arrivals "" STA 0.04}]
} -result {1 1 1}

test arrivals-garbled {a non-numeric arrival, an unknown edge or a broken marker fails} -body {
    lmap text [list [string map {0.157916 n/a} $good_sta] [string map {out_edge=rise out_edge=up} $good_sta] \
            [string map {"SOLOSEED_STA slew=0.04 in_edge=rise" "SOLOSEED_STA slew=0.04 in_edge rise"} $good_sta]] {
        catch {soloseed::paths::arrivals $text STA 0.04}
    }
} -result {1 1 1}

test arrivals-warning {a warning or an error in the OpenSTA log fails} -body {
    list [catch {soloseed::paths::arrivals "Warning 160: something\n$good_sta" STA 0.04}] \
        [catch {soloseed::paths::arrivals "$good_sta\nError: no such port" STA 0.04}]
} -result {1 1}

test arrivals-not-unate {both output edges for one input edge fail} -body {
    catch {soloseed::paths::arrivals "$good_sta\nSOLOSEED_STA slew=0.04 in_edge=rise out_edge=fall arrival=0.2" STA 0.04}
} -result 1

set annotated {
cell arcs                             4           4           0
internal net arcs                     2           2           0
net arcs from primary inputs          2           2           0
net arcs to primary outputs           1           1           0
}

test annotation-full {a fully annotated SDF passes} -body {
    soloseed::paths::annotation $annotated
} -result 4

test annotation-short {an arc left unannotated or a missing report fails} -body {
    list [catch {soloseed::paths::annotation [string map {"1           1           0" "1           0           1"} $annotated]}] \
        [catch {soloseed::paths::annotation ""}]
} -result {1 1}

test sdf-compare {an SDF arrival just past 0.01 ps off fails, just inside passes, and another edge fails} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set sta [dict create {0.04 rise} {out_edge rise arrival 0.157916}]
    list [catch {soloseed::paths::compare_sdf $sta [dict create {0.04 rise} {out_edge rise arrival 0.157925}]}] \
        [catch {soloseed::paths::compare_sdf $sta [dict create {0.04 rise} {out_edge rise arrival 0.157927}]}] \
        [catch {soloseed::paths::compare_sdf $sta [dict create {0.04 rise} {out_edge rise arrival 0.157905}]}] \
        [catch {soloseed::paths::compare_sdf $sta [dict create {0.04 rise} {out_edge fall arrival 0.157916}]}]
} -result {0 1 1 1}

# path bound
test bound-just-past {10.01% over or under ngspice misses, 9.99% does not} -body {
    set rows [lmap sta {1.1001 0.8999 1.0999 0.9001} {
        dict create error [soloseed::paths::path_error $sta 1.0]
    }]
    lmap row [soloseed::paths::misses $rows] {format %.4f [dict get $row error]}
} -result {0.1001 -0.1001}

test bound-worst-order {the worst row is the largest error by size, in either order} -body {
    set small [dict create name small error 0.02]
    set large [dict create name large error -0.05]
    list [dict get [soloseed::paths::worst [list $small $large] error] name] \
        [dict get [soloseed::paths::worst [list $large $small] error] name]
} -result {large large}

test bound-garbled {a non-numeric or zero ngspice delay gives no error} -body {
    list [catch {soloseed::paths::path_error 1.0 n/a}] [catch {soloseed::paths::path_error 1.0 0}]
} -result {1 1}

# path deck against the hand values
test deck-rc-hand {the path deck's delay and transition of an rc stage against the ramp response, both edges} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc
    set netlist [soloseed::verilog::read_netlist [case paths_rc.v]]
    set points [list [dict create id 0 slew 0.01 in_edge rise out_edge rise load 0.001 expected 0.07 lookup 0.07] \
        [dict create id 1 slew 0.01 in_edge fall out_edge fall load 0.001 expected 0.07 lookup 0.07]]
    set folder [file join $build rc_deck]
    soloseed::session::prepare $folder [soloseed::paths::deck_text rc $netlist in out {} $points]
    set outcomes [soloseed::session::run_all [list [list rc $folder]] 1]
    set path [dict create name rc netlist $netlist from in to out]
    set rows [soloseed::paths::path_rows $path $points [dict get $outcomes rc]]
    set tau 100e-12
    set ramp [expr {0.01e-9 / 0.6}]
    set delay [expr {([rc_crossing $tau $ramp 0.5] - $ramp / 2) / 1e-9}]
    set transition [expr {([rc_crossing $tau $ramp 0.8] - [rc_crossing $tau $ramp 0.2]) / 1e-9}]
    lmap row $rows {
        list [dict get $row out_edge] [near [dict get $row spice] $delay 0.01] [near [dict get $row transition] $transition 0.01]
    }
} -result {{rise 1 1} {fall 1 1}}

proc fake_rows {log} {
    set netlist [soloseed::verilog::read_netlist [case paths_rc.v]]
    set points [list [dict create id 0 slew 0.01 in_edge rise out_edge rise load 0.001 expected 0.07 lookup 0.07]]
    soloseed::paths::path_rows [dict create name rc netlist $netlist from in to out] $points [dict create exit 0 log $log]
}

set good_log "SOLOSEED_LOADED
SOLOSEED_BEGIN point=0
SOLOSEED_PATH point=0 edge=rise delay=6.94e-11 slew=1.38e-10 level_start=0 level_end=1.8
SOLOSEED_END points=1"

test markers-good {a complete log gives the point} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc
    format %.4f [dict get [lindex [fake_rows $good_log] 0] spice]
} -result 0.0694

test markers-bad {a missing marker, a non-numeric field, an Error line and an unsettled output fail} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0}
    define_rc
    lmap log [list [string map {"SOLOSEED_PATH point=0" "SOLOSEED_OTHER point=9"} $good_log] \
            [string map {delay=6.94e-11 delay=failed} $good_log] \
            [string map {"SOLOSEED_END" "Error: measure  delay  trig(TARG) : out of interval\nSOLOSEED_END"} $good_log] \
            [string map {level_end=1.8 level_end=1.2} $good_log]] {
        catch {fake_rows $log}
    }
} -result {1 1 1 1}

test swing-mismatch {a port that reaches inputs on different rails fails} -body {
    setup_corner {VIN 1.2 VOUT 1.8 VGND 0 VOTHER 1.8}
    define_rc
    soloseed::define_cell rc_slow -netlist [case rc_stage.spice] -area 1 \
        -pg_pins {{VIN primary_power VOTHER} {VOUT primary_power} {VGND primary_ground}} \
        -pins {{A input VIN VGND} {X output VOUT VGND}} -functions {X A}
    set netlist [dict create module two ports {in input out output} wires {} instances [list \
        [dict create name u1 cell rc_stage connections {A in X out} line 1] \
        [dict create name u2 cell rc_slow connections {A in} line 2]]]
    list [catch {soloseed::paths::net_swing $netlist in input} message] $message
} -match glob -result {1 {net in reaches u1/A at 0 1.2 V and u2/A at 0 1.8 V}}

# define_path
test define-path-options {a wrong port, a negative load, no slews or an unheld input fail} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set netlist [file join $root sta path_short.v]
    list [catch {soloseed::define_path a -netlist $netlist -from nope -to out -load 0.005 -slews 0.04 -case {sleep 0}}] \
        [catch {soloseed::define_path b -netlist $netlist -from in -to out -load -1 -slews 0.04 -case {sleep 0}}] \
        [catch {soloseed::define_path c -netlist $netlist -from in -to out -load 0.005 -slews {} -case {sleep 0}}] \
        [catch {soloseed::define_path d -netlist $netlist -from in -to out -load 0.005 -slews 0.04}] \
        [catch {soloseed::define_path e -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 2}}] \
        [soloseed::define_path f -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0}]
} -result {1 1 1 1 1 f}

# paths listed as misses
proc listed_rows {listed judged} {
    set rows {}
    foreach {path error} [list listed $listed judged $judged] {
        lappend rows [dict create path $path slew 0.04 in_edge rise error $error]
    }
    return $rows
}

proc define_listed_pair {} {
    setup_corner {VPWR 1.8 VGND 0}
    set netlist [file join $::root sta path_short.v]
    soloseed::define_path listed -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0} \
        -listed_miss "a test reason"
    soloseed::define_path judged -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0}
}

test listed-miss-apart {a listed path's miss is printed with its reason and is no fault, in both orders of the rows} -body {
    define_listed_pair
    set rows [listed_rows 0.1670 0.0200]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        lassign [soloseed::paths::split_listed $order] listed judged
        lappend found [soloseed::paths::listed_faults $listed] [soloseed::paths::miss_faults $judged]
    }
    set found
} -output "soloseed: listed miss: listed: slew 0.04, input rise: OpenSTA is +16.70% off ngspice, beyond 10% (a test reason)
soloseed: listed miss: listed: slew 0.04, input rise: OpenSTA is +16.70% off ngspice, beyond 10% (a test reason)
" -result {{} {} {} {}}

test listed-miss-judged {a miss on a path that is not listed stays a fault beside a listed one} -body {
    define_listed_pair
    lassign [soloseed::paths::split_listed [listed_rows 0.1670 -0.1001]] listed judged
    list [llength [soloseed::paths::listed_faults $listed]] [soloseed::paths::miss_faults $judged]
} -output "soloseed: listed miss: listed: slew 0.04, input rise: OpenSTA is +16.70% off ngspice, beyond 10% (a test reason)
" -result {0 {{judged: slew 0.04, input rise: OpenSTA is -10.01% off ngspice, beyond 10%}}}

test listed-miss-passes {a listed path within the bound at every point is a fault, so that its listing is removed} -body {
    define_listed_pair
    lassign [soloseed::paths::split_listed [listed_rows 0.0999 0.0200]] listed judged
    soloseed::paths::listed_faults $listed
} -result {{listed is listed as a miss but lies within 10% at every point: remove -listed_miss}}

test listed-miss-no-reason {a listing without a reason fails} -body {
    setup_corner {VPWR 1.8 VGND 0}
    soloseed::define_path empty -netlist [file join $root sta path_short.v] -from in -to out -load 0.005 \
        -slews 0.04 -case {sleep 0} -listed_miss " "
} -returnCodes error -result {define_path empty: -listed_miss needs the reason the path lies outside its tables}

test define-path-transparent {a latch enable is held like a case port, and neither doubled nor given a third value} -body {
    setup_corner {VPWR 1.8 VGND 0}
    set netlist [file join $root sta path_latch.v]
    list [catch {soloseed::define_path a -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0}}] \
        [catch {soloseed::define_path b -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0 sleep_b 1} -transparent {sleep_b 1}}] \
        [catch {soloseed::define_path c -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0} -transparent {sleep_b 2}}] \
        [catch {soloseed::define_path d -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0} -transparent {sleep_b}}] \
        [soloseed::define_path e -netlist $netlist -from in -to out -load 0.005 -slews 0.04 -case {sleep 0} -transparent {sleep_b 1}]
} -result {1 1 1 1 e}

test chain-edges {the output edge of each input edge follows the senses of the chain} -body {
    set written [soloseed::liberty::read_library [case paths_small.lib]]
    soloseed::paths::chain_edges $written [chain_path 0.05]
} -result {rise fall fall rise}

cleanupTests
