parameters jobs corner sample mc_cells samples first_seed reference_samples reference_first_seed

source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]
source [file join $root flows mismatch.tcl]

# the nominal results again, from the cache, give the centre points
run_char -cells $mc_cells -jobs $jobs -build [file join $root build]
run_reference -cells $mc_cells -samples $reference_samples -first_seed $reference_first_seed -jobs $jobs \
    -build [file join $root build]
