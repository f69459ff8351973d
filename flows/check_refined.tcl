source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]

check_refined $library -jobs $jobs -build [file join $root build]
