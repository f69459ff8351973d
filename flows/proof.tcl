parameters jobs corner sample library mc_cells samples first_seed reference_samples reference_first_seed run_lanes

source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]
source [file join $root flows mismatch.tcl]

# the reference is already run, and the lanes too unless run_lanes asks for them again
run_char -cells $mc_cells -jobs $jobs -build [file join $root build]
if {[info exists run_lanes] && $run_lanes} {
    run_mc -cells $mc_cells -samples $samples -jobs $jobs -first_seed $first_seed -build [file join $root build]
}
check_reproduction -cells $mc_cells -library $library -jobs $jobs -build [file join $root build]
check_agreement -cells $mc_cells -figures $agreement_ps -build [file join $root build]
