# the kit's ff models and grids, with the level shifters' input rails at 1.2 V and every cell
# simulated from the netlist extracted from its layout
set_kit sky130A -library sky130_fd_sc_hd
set kit_header sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty_header $kit_header
set_corner ff_n40C_1v95_lv1v20 -process ff -temp -40 \
    -rails {VPWR 1.95 VGND 0 VPB 1.95 VNB 0 KAPWR 1.95 LOWLVPWR 1.2 VPWRIN 1.2}
set limits_file [file join $root signoff dualrail_corners.limits.toml]
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}
source [file join $root flows corners extracted_cells.tcl]
# every level shifter of the family
set library_cells [level_shifter_cells {LH HL_LH}]
source [file join $root flows corners release.tcl]
