# the kit's tt models and grids, with VPWRIN at 1.95 V above a 1.6 V VPWR, so the level shifter works
# from high to low; the kit ships no library at this corner, so supply data is compared with tt_025C_1v80
set_kit sky130A -library sky130_fd_sc_hd
set kit_header sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty_header $kit_header
set_corner tt_025C_1v60_hv1v95 -process tt -temp 25 \
    -rails {VPWR 1.6 VGND 0 VPB 1.6 VNB 0 KAPWR 1.6 LOWLVPWR 1.6 VPWRIN 1.95}
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]
set limits_file [file join $root signoff highlow.limits.toml]
# every level shifter of the family that works from high to low
set library_cells [level_shifter_cells HL_LH]
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1}
source [file join $root flows corners release.tcl]
