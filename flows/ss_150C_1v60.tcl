parameters jobs sample cells library extract

set corner ss_150C_1v60
if {![info exists extract]} {
    set extract true
}
source [file join $root flows library.tcl]
