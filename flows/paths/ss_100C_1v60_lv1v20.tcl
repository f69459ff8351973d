source [file join $root flows paths dualrail_extracted.tcl]

# the whole library also chains both level shifters, the second driven from the first one's 1.6 V VPWR
# above its own 1.2 V input rail
if {!$sample} {
    define_path shifters -netlist [file join $root sta path_shifters.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5}
}
