# slews in ns and loads in pF, as the library's units
define_path shift_hl -netlist [file join $root sta path_shift_hl.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}
