parameters jobs sample cells library

set corner tt_025C_1v80
source [file join $root flows library.tcl]
