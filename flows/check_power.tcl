parameters jobs corner sample library sta

source [file join $root flows corner.tcl]
if {![info exists sta]} {
    set sta true
}

check_power $library -jobs $jobs -build [file join $root build] -sta $sta
