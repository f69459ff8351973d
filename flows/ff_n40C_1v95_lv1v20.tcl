parameters jobs sample cells library extract

set corner ff_n40C_1v95_lv1v20
if {![info exists extract]} {
    set extract true
}
source [file join $root flows library.tcl]
