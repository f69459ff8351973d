# the 1.8 V cells behind the level shifters come from the tt_025C_1v80 sample, whose rails they share here
set path_libraries [list [file join $root build lib tt_025C_1v80 soloseed_lpflow__tt_025C_1v80_sample.lib]]

# slews in ns and loads in pF, as the library's units
define_path shift_lh -netlist [file join $root sta path_shift_lh.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5} -case {sleep 0}
define_path shift_hl_lh -netlist [file join $root sta path_shift_hl_lh.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}
