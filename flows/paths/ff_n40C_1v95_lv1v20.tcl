source [file join $root flows paths dualrail_extracted.tcl]

# each level shifter driven from a kit inv_1 on its own input rail, with no wire, into one and four kit
# inv_2 on its output rail; the gate's delay is taken from ngspice on both sides of the comparison
foreach cell $cells {
    foreach fanout {1 4} {
        lappend driven_paths [define_driven_path inv_1_[string range $cell 24 end]_x$fanout -cell $cell \
            -driver sky130_fd_sc_hd__inv_1 -sense negative_unate -receiver sky130_fd_sc_hd__inv_2 -fanout $fanout -slew 0.01]
    }
}
