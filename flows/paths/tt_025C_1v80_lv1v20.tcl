# the 1.8 V cells behind the level shifters come from the tt_025C_1v80 sample, whose rails they share here
set path_libraries [list [file join $root build lib tt_025C_1v80 soloseed_lpflow__tt_025C_1v80_sample.lib]]

# slews in ns and loads in pF, as the library's units
define_path shift_lh -netlist [file join $root sta path_shift_lh.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5} -case {sleep 0}
define_path shift_hl_lh -netlist [file join $root sta path_shift_hl_lh.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5}

# the whole library also times each tap level shifter from its own 1.2 V input rail into the 1.8 V cells
# of the tt_025C_1v80 sample
if {!$sample} {
    set inputs {in1 in2 in3 in4 in5}
    foreach input $inputs output {out1 out2 out3 out4 out5} {
        set held [concat {*}[lmap other [lsearch -all -inline -not -exact $inputs $input] {list $other 0}]]
        define_path shift_tap_[string index $input end] -netlist [file join $root sta path_shift_taps.v] \
            -from $input -to $output -load 0.005 -slews {0.04 0.5} -case $held
    }
}

# the chain of the tap level shifters drives each later one's A, whose tables hold a 1.2 V input, from the
# 1.8 V VPWR of the one before; it lies outside what the tables describe and misses (Design review, rows 47
# and 67), so it stays listed as a miss
if {!$sample} {
    define_path shifters_tap -netlist [file join $root sta path_shifters_tap.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -listed_miss "each later stage's A swings 1.8 V where its tables hold a 1.2 V input"
}

# each level shifter driven from a kit inv_1 on its own input rail, with no wire, into one and four kit
# inv_2 on its output rail; the gate's delay is taken from ngspice on both sides of the comparison
foreach cell $cells {
    foreach fanout {1 4} {
        lappend driven_paths [define_driven_path inv_1_[string range $cell 24 end]_x$fanout -cell $cell \
            -driver sky130_fd_sc_hd__inv_1 -sense negative_unate -receiver sky130_fd_sc_hd__inv_2 -fanout $fanout -slew 0.01]
    }
}
