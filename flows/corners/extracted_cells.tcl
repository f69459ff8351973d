# every cell from the netlist extracted from its layout, or with extract false the build's own netlists again
if {![info exists extract]} {
    set extract false
}
set_netlist_source extracted -build [file join $root build] -extract $extract
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]
set_netlist_source schematic
