parameters jobs sample cells library

set corner tt_025C_1v60_hv1v95
source [file join $root flows library.tcl]
