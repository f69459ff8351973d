# slews in ns and loads in pF, as the library's units
define_path shifters -netlist [file join $root sta path_shifters.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}

# the sample holds the level shifters alone
if {!$sample} {
    define_path short -netlist [file join $root sta path_short.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -case {sleep 0}
    define_path long -netlist [file join $root sta path_long.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -case {sleep 0}
    define_path latch -netlist [file join $root sta path_latch.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -case {sleep 0} -transparent {sleep_b 1}
}
