# the cell whose mismatch run is proved
if {![info exists mc_cells]} {
    set mc_cells sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
}
if {![info exists samples]} {
    set samples 100
}
if {![info exists first_seed]} {
    set first_seed 1
}
if {![info exists reference_samples]} {
    set reference_samples 200
}
# disjoint from the lanes' seeds 1 to 100
if {![info exists reference_first_seed]} {
    set reference_first_seed 1001
}
# lane against reference sigma, in ps a class of figures, derived in doc/results.rst (Sigma agreement);
# the delays are two classes, because no one figure fits both
set agreement_ps {cell_rise 4.0 cell_fall 1.6 rise_transition 1.0 fall_transition 1.0}
