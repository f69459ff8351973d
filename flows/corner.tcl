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
if {![info exists limits_file]} {
    set limits_file [file join $root signoff soloseed.limits.toml]
}
