parameters jobs corner sample library

source [file join $root flows corner.tcl]

set paths_setup [file join $root flows paths $corner.tcl]
if {![file exists $paths_setup]} {
    error "no timed paths for corner $corner ($paths_setup)"
}
set path_libraries {}
set driven_paths {}
source $paths_setup

check_paths $library -with $path_libraries -jobs $jobs -build [file join $root build]
if {[llength $driven_paths]} {
    check_driven_paths $library -jobs $jobs -build [file join $root build]
}
