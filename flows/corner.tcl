if {![info exists jobs]} {
    set jobs [exec nproc]
}
if {![info exists corner]} {
    set corner tt_025C_1v80
}
set corner_setup [file join $root flows corners $corner.tcl]
if {![file exists $corner_setup]} {
    error "no corner setup $corner_setup"
}
source $corner_setup
# a corner with no sample would have a check asked for one judge the whole library under its name
if {[info exists sample] && $sample && ![info exists sample_cells]} {
    error "corner $corner has no sample"
}
if {![info exists limits_file]} {
    set limits_file [file join $root signoff soloseed.limits.toml]
}
