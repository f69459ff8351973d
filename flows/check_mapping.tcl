parameters corner sample library kit_library

if {![info exists library] || ![info exists kit_library]} {
    source [file join $root flows corner.tcl]
}

check_mapping $library -kit_library $kit_library -build [file join $root build]
