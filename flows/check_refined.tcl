source [file join $root flows corner.tcl]
read_limits $limits_file

check_refined $library -jobs $jobs -build [file join $root build]
