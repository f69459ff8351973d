# slews in ns and loads in pF, as the library's units
define_path shift_hl -netlist [file join $root sta path_shift_hl.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}

# the whole library also chains the three high-to-low shifters, each later one driven from the 1.6 V VPWR of
# the one before, below its own 1.95 V VPWRIN
if {!$sample} {
    define_path shifters_hl -netlist [file join $root sta path_shifters_hl.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5}
}
