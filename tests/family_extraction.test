package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require soloseed

set build [file normalize [makeDirectory family_extraction_build[pid]]]
soloseed::set_kit sky130A -library sky130_fd_sc_hd

# the family as the kit's SPICE defines it
set cells {}
foreach {-> cell} [regexp -all -inline -line {^\.subckt\s+(sky130_fd_sc_hd__lpflow_\S+)} \
        [soloseed::read_text [soloseed::kit_get spice]]] {
    lappend cells $cell
}
set cells [lsort $cells]

# the CDL is the schematic of the one cell whose VGND the row joins
proc schematic {cell} {
    if {$cell eq "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"} {
        return [soloseed::read_cdl_subckt [soloseed::kit_get cdl] $cell]
    }
    soloseed::read_subckt [soloseed::kit_get spice] $cell
}

proc joined {cell} {
    expr {$cell eq "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4" ? "VGND" : ""}
}

proc device_lines {text} {
    regexp -all -inline -line {^X.*$} $text
}

# names, sizes and times of the kit's layout folder
proc kit_folder {} {
    set listing {}
    foreach path [lsort [glob -directory [file join [soloseed::kit_get reference] mag] *]] {
        file stat $path facts
        lappend listing [list [file tail $path] $facts(size) $facts(mtime)]
    }
    return $listing
}

test family-count {the kit defines 34 lpflow cells} -body {
    llength $cells
} -result 34

set before [kit_folder]

# the comparison runs inside extract_cell and once more here on the written netlist
foreach cell $cells {
    set schematic [schematic $cell]
    set count [llength [soloseed::extraction::transistors $cell schematic [split [dict get $schematic text] \n]]]
    test family-[string map {sky130_fd_sc_hd__lpflow_ {}} $cell] "$cell matches its schematic device for device" -body {
        set subckt [soloseed::extract_cell $cell -schematic $schematic -joined [joined $cell] -build $build]
        soloseed::extraction::check_devices $cell $schematic [device_lines [dict get $subckt text]]
        list [dict get $subckt ports] [llength [device_lines [dict get $subckt text]]]
    } -result [list [dict get $schematic ports] $count]
}

test family-run-folders {every cell ran Magic in its own folder under the build folder, and the kit's folder is unchanged} -body {
    set missing {}
    foreach cell $cells {
        if {![file exists [file join $build extracted run [pid] $cell $cell.ext]]} {
            lappend missing $cell
        }
    }
    list $missing [expr {[kit_folder] eq $before}]
} -result {{} 1}

cleanupTests
