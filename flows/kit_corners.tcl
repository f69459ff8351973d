parameters jobs extract

# the kit's ss_100C_1v60 and ff_n40C_1v95 tables against the current models, every corner at tt's slew and load
set_kit sky130A -library sky130_fd_sc_hd
read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
if {![info exists jobs]} {
    set jobs [exec nproc]
}
set build [file join $root build]
set folder [file join $build kit_corners]
set cell_script [file join $root cells sky130_fd_sc_hd lpflow.tcl]

set_netlist_source schematic
source $cell_script
set runs [kit_corner_runs -jobs $jobs -build $folder]

# the netlists of the extracted library's run, or a fresh extraction when any is missing
if {![info exists extract]} {
    set extract false
    foreach cell $::soloseed::cell_order {
        if {![file readable [file join $build extracted $cell.spice]]} {
            set extract true
        }
    }
}
set_netlist_source extracted -build $build -extract $extract
source $cell_script
set runs [dict merge $runs [kit_corner_runs -jobs $jobs -build $folder]]
set_netlist_source schematic

kit_corner_report $runs -folder $folder
