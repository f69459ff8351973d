parameters jobs corner sample library

source [file join $root flows corner.tcl]

check_constraints $library -jobs $jobs -build [file join $root build]
