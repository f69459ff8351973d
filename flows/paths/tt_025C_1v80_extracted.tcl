# slews in ns and loads in pF, as the library's units
define_path shifters -netlist [file join $root sta path_shifters.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}

# the sample holds the level shifters alone, and the whole library is timed on the paths of tt_025C_1v80 too
if {!$sample} {
    source [file join $root flows paths tt_025C_1v80.tcl]
}
