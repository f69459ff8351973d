source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]

run_char -cells $cells -jobs $jobs -build [file join $root build]
write_liberty $library -cells $cells
