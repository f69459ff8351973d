parameters jobs sample cells library extract

set corner ss_100C_1v60_lv1v20
if {![info exists extract]} {
    set extract true
}
source [file join $root flows library.tcl]
