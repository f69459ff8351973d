source [file join $root flows paths dualrail_extracted.tcl]
