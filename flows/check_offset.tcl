parameters configurations

set_kit sky130A -library sky130_fd_sc_hd
read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]

# the sample configurations that CI signs off, or those that make release names
if {![info exists configurations]} {
    set configurations {soloseed_sample dualrail_sample extracted_sample highlow_sample dualrail_corners_sample hot_sample}
}
foreach configuration $configurations {
    check_offset [file join $root build signoff $configuration report.json]
}
