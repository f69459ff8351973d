parameters

set_kit sky130A -library sky130_fd_sc_hd
read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
read_limits [file join $root signoff soloseed.limits.toml]
source [file join $root flows refinement.tcl]
check_offset [file join $root build signoff soloseed report.json]
check_offset [file join $root build signoff dualrail report.json]
check_offset [file join $root build signoff extracted report.json]
check_offset [file join $root build signoff extracted_sample report.json]
check_offset [file join $root build signoff highlow report.json]
check_offset [file join $root build signoff dualrail_corners report.json]
check_offset [file join $root build signoff dualrail_corners_sample report.json]
check_offset [file join $root build signoff hot report.json]
check_offset [file join $root build signoff hot_sample report.json]
