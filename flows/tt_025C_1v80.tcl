set corner tt_025C_1v80
source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]

run_char -jobs $jobs -build [file join $root build]
write_liberty $library
