parameters jobs corner sample library kit_library

source [file join $root flows corner.tcl]

check_supply $library -kit_library $kit_library -jobs $jobs -build [file join $root build]
