parameters jobs sample cells library

set corner tt_025C_1v80_extracted
set extract true
source [file join $root flows library.tcl]
