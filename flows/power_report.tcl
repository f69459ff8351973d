parameters corner sample library kit_library

if {![info exists library] || ![info exists kit_library]} {
    source [file join $root flows corner.tcl]
}

# the design that check_mapping has just mapped, with the kit's cells for its glue
set name [dict get [::soloseed::mapping::read_library $library] name]
set netlist [file join $root build mapping $name mapped.v]
::soloseed::power_sta::report $netlist [list $kit_library $library] $::soloseed::mapping::top -build [file join $root build] -name $name
