# both level shifters from extracted netlists at a dual-rail corner, after its set_corner
source [file join $root flows corners extracted_cells.tcl]
set limits_file [file join $root signoff dualrail_corners.limits.toml]

# the fixed sample that CI builds again from an empty cache
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}
set sample_library [file join $root build lib $corner soloseed_lpflow__${corner}_sample.lib]
if {![info exists sample]} {
    set sample false
}
if {![info exists cells]} {
    set cells [expr {$sample ? $sample_cells
        : {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1}}]
}

if {![info exists library]} {
    set library [expr {$sample ? $sample_library : [file join $root build lib $corner soloseed_lpflow__$corner.lib]}]
}
if {![info exists kit_library]} {
    set kit_library [file join [kit_get lib] $kit_header]
}
