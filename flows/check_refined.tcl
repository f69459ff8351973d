parameters jobs corner sample library build

source [file join $root flows corner.tcl]
read_limits $limits_file
if {![info exists build]} {
    set build [file join $root build]
}

check_refined $library -jobs $jobs -build $build
