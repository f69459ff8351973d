source [file join $root flows corner.tcl]
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]
source [file join $root flows mismatch.tcl]

# the lanes and the reference are already run; this compares them
run_char -cells $mc_cells -jobs $jobs -build [file join $root build]
check_reproduction -cells $mc_cells -library $library -jobs $jobs -build [file join $root build]
check_agreement -cells $mc_cells -figures $agreement_ps -build [file join $root build]
