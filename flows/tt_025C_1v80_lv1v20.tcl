parameters jobs sample cells library

set corner tt_025C_1v80_lv1v20
source [file join $root flows library.tcl]
