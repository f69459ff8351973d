# the kit's tt models and grids, with the level shifters' input rails at 1.2 V
set_kit sky130A -library sky130_fd_sc_hd
set kit_header sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty_header $kit_header
set_corner tt_025C_1v80_lv1v20 -process tt -temp 25 \
    -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.2 VPWRIN 1.2}
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]
set limits_file [file join $root signoff dualrail.limits.toml]
# every level shifter of the family
set library_cells [level_shifter_cells {LH HL_LH}]
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1}
source [file join $root flows corners release.tcl]
