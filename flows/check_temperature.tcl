parameters corner sample library

source [file join $root flows corner.tcl]

check_temperature $library -results [file join $root doc results.rst]
