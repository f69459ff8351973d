# a release library and the fixed sample that CI builds again from an empty cache, after its set_corner
# and cell definitions; the corner's file sets kit_header, limits_file, library_cells (empty for every
# defined cell) and sample_cells
set sample_library [file join $root build lib [::soloseed::corner_get name] soloseed_lpflow__[::soloseed::corner_get name]_sample.lib]
if {![info exists sample]} {
    set sample false
}
if {![info exists cells]} {
    set cells [expr {$sample ? $sample_cells : $library_cells}]
}

if {![info exists library]} {
    set library [expr {$sample ? $sample_library : [file join $root build lib [::soloseed::corner_get name] soloseed_lpflow__[::soloseed::corner_get name].lib]}]
}
if {![info exists kit_library]} {
    set kit_library [file join [kit_get lib] $kit_header]
}
