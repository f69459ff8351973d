package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [makeDirectory faults_build[pid]]
set shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

# the cell definitions of a project tree at the dual-rail corner
proc dualrail_cells {tree} {
    set ::soloseed::cells {}
    set ::soloseed::cell_order {}
    soloseed::set_kit sky130A -library sky130_fd_sc_hd
    soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
    soloseed::set_corner tt_025C_1v80_lv1v20 -process tt -temp 25 \
        -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.2 VPWRIN 1.2}
    namespace eval ::flow {
        namespace import -force ::soloseed::*
    }
    namespace eval ::flow [list source [file join $tree cells sky130_fd_sc_hd lpflow.tcl]]
}

# a copy of the cell definitions with one patch applied
proc patched_tree {patch} {
    set tree [file join $::build [file rootname [file tail $patch]]]
    file delete -force $tree
    file mkdir [file join $tree cells sky130_fd_sc_hd]
    file copy [file join $::root cells sky130_fd_sc_hd lpflow.tcl] [file join $tree cells sky130_fd_sc_hd]
    exec patch -p1 -d $tree -i $patch
    return $tree
}

proc supply_lines {cell} {
    set deck [soloseed::deck_text $cell 1 {}]
    lsort [regexp -all -inline -line {^vrail_(?:LOWLVPWR|VPWR) .*$} $deck]
}

set swap [file join $root tests faults lvpwr_vpwr_swap.patch]

test swap-says {the patch says in its first line that it is a deliberate test bug} -body {
    string match "*deliberate test bug*" [lindex [split [soloseed::read_text $swap] \n] 0]
} -result 1

test swap-clean {the clean definitions wire LOWLVPWR at 1.2 V and VPWR at 1.8 V} -body {
    dualrail_cells $root
    list [supply_lines $shifter] [soloseed::pin_swing $shifter A] [soloseed::pin_swing $shifter X]
} -result {{{vrail_LOWLVPWR LOWLVPWR 0 1.2} {vrail_VPWR VPWR 0 1.8}} {0 1.2} {0 1.8}}

test swap-patched {the patched definitions wire each pin to the other's supply, and drive and measure by the same map} -body {
    dualrail_cells [patched_tree $swap]
    list [supply_lines $shifter] [soloseed::pin_swing $shifter A] [soloseed::pin_swing $shifter X]
} -result {{{vrail_LOWLVPWR LOWLVPWR 0 1.8} {vrail_VPWR VPWR 0 1.2}} {0 1.8} {0 1.2}}

test swap-liberty-names {the patch leaves the supply names that the library writes} -body {
    dualrail_cells [patched_tree $swap]
    list [soloseed::cell_get $shifter pg_pins LOWLVPWR voltage_name] [soloseed::cell_get $shifter pg_pins VPWR voltage_name] \
        [dict get [soloseed::cell_get $shifter pins] A power]
} -result {LOWLVPWR VPWR LOWLVPWR}

set energy_swap [file join $root tests faults energy_rail_swap.patch]

# the power writer of a tree, clean or patched, in an interpreter of its own
proc power_groups {tree} {
    set child [interp create]
    $child eval [list lappend auto_path [file join $::root lib]]
    $child eval {package require soloseed}
    $child eval [list source [file join $tree lib soloseed liberty power.tcl]]
    $child eval {
        soloseed::set_kit sky130A -library sky130_fd_sc_hd
        soloseed::read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
        soloseed::set_corner tt_025C_1v80_lv1v20 -process tt -temp 25 \
            -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.2 VPWRIN 1.2}
    }
    $child eval [list namespace eval ::flow {namespace import -force ::soloseed::*}]
    $child eval [list namespace eval ::flow [list source [file join $::root cells sky130_fd_sc_hd lpflow.tcl]]]
    set found {}
    foreach {cell rails} {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {LOWLVPWR 1 VPWR 2}
            sky130_fd_sc_hd__lpflow_clkbufkapwr_2 {KAPWR 3 VPWR 4}} {
        set tables {}
        foreach {rail value} $rails {
            dict set tables $rail [dict create rise_power {{1 1} {1 1}} fall_power [list [list $value $value] [list $value $value]]]
        }
        set result [dict create arcs [list [dict create power [dict create index_1 {0.01 0.02} index_2 {0.001 0.002} tables $tables]]]]
        set lines [$child eval [list soloseed::writer::output_power_groups $cell $result X]]
        foreach rail [dict keys $rails] {
            set at [lsearch -exact $lines "                related_pg_pin : \"$rail\";"]
            lappend found $rail [lindex [regexp -inline {values \("([0-9.]+),} [lindex $lines [expr {$at + 2}]]] 1]
        }
    }
    interp delete $child
    return $found
}

proc patched_writer {patch} {
    set tree [file join $::build [file rootname [file tail $patch]]]
    file delete -force $tree
    file mkdir [file join $tree lib soloseed liberty]
    file copy [file join $::root lib soloseed liberty power.tcl] [file join $tree lib soloseed liberty]
    set output [exec patch -p1 -d $tree -i $patch]
    list $tree $output
}

test energy-swap-says {the patch says in its first line that it is a deliberate test bug} -body {
    string match "*deliberate test bug*" [lindex [split [soloseed::read_text $energy_swap] \n] 0]
} -result 1

test energy-swap-applies {the patch applies to the writer as it is, with no offset or fuzz} -body {
    lassign [patched_writer $energy_swap] tree output
    regexp {offset|fuzz} $output
} -result 0

test energy-swap-clean {the clean writer puts each rail's fall energy under its own pin} -body {
    power_groups $root
} -result {LOWLVPWR 1 VPWR 2 KAPWR 3 VPWR 4}

test energy-swap-patched {the patched writer swaps the level shifter's rails and leaves other cells alone} -body {
    lassign [patched_writer $energy_swap] tree output
    power_groups $tree
} -result {LOWLVPWR 2 VPWR 1 KAPWR 3 VPWR 4}

cleanupTests
