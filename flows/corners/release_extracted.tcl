# a release corner whose cells are simulated from the netlists extracted from their layout, after its
# set_corner; the corner's file sets kit_header, limits_file, library_cells (empty for every cell of the
# kit) and sample_cells
source [file join $root flows corners extracted_cells.tcl]

# the fixed sample that CI builds again from an empty cache
set sample_library [file join $root build lib $corner soloseed_lpflow__${corner}_sample.lib]
if {![info exists sample]} {
    set sample false
}
if {![info exists cells]} {
    set cells [expr {$sample ? $sample_cells : $library_cells}]
}

if {![info exists library]} {
    set library [expr {$sample ? $sample_library : [file join $root build lib $corner soloseed_lpflow__$corner.lib]}]
}
if {![info exists kit_library]} {
    set kit_library [file join [kit_get lib] $kit_header]
}
