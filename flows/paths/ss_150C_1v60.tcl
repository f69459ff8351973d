# the sample holds lpflow_inputiso1p_1 alone, and the whole library is timed on the paths of tt_025C_1v80 and
# on the chain of both level shifters, every rail at 1.6 V
if {$sample} {
    # slews in ns and loads in pF, as the library's units
    define_path iso -netlist [file join $root sta path_iso.v] -from in -to out -load 0.005 \
        -slews {0.04 0.5} -case {sleep 0}
} else {
    source [file join $root flows paths tt_025C_1v80_extracted.tcl]
}
