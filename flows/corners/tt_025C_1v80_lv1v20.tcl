# the kit's tt models and grids, with the level shifters' input rails at 1.2 V
set_kit sky130A -library sky130_fd_sc_hd
read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
set_corner tt_025C_1v80_lv1v20 -process tt -temp 25 \
    -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.2 VPWRIN 1.2}
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]
if {![info exists cells]} {
    set cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1}
}

if {![info exists library]} {
    set library [file join $root build lib tt_025C_1v80_lv1v20 soloseed_lpflow__tt_025C_1v80_lv1v20.lib]
}
if {![info exists kit_library]} {
    set kit_library [file join [kit_get lib] sky130_fd_sc_hd__tt_025C_1v80.lib]
}
