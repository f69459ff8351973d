# slews in ns and loads in pF, as the library's units
define_path short -netlist [file join $root sta path_short.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5} -case {sleep 0}
define_path long -netlist [file join $root sta path_long.v] -from in -to out -load 0.005 \
    -slews {0.04 0.5} -case {sleep 0}

# the sample has no lpflow_isobufsrc_8, so its latch path starts from lpflow_inputiso1p_1
set latch_netlist [expr {$sample ? "path_latch_sample.v" : "path_latch.v"}]
define_path latch -netlist [file join $root sta $latch_netlist] -from in -to out -load 0.005 \
    -slews {0.04 0.5} -case {sleep 0} -transparent {sleep_b 1}

# the whole library also chains the isolation gates enabled low and the KAPWR isolation buffer
if {!$sample} {
    define_path isolation -netlist [file join $root sta path_isolation.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -case {sleep 0 sleep_b 1}
}

# and the chain of the tap level shifters, whose inputs here swing on their own 1.8 V rails
if {!$sample} {
    define_path shifters_tap -netlist [file join $root sta path_shifters_tap.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5}
}

# and a clock tree of the KAPWR inverters and buffers, mixed drives with fanout on every branch
if {!$sample} {
    define_path clock -netlist [file join $root sta path_clock.v] -from in -to out -load 0.005 -slews {0.04 0.5}
}
