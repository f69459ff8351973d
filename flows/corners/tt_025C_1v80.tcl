set_kit sky130A -library sky130_fd_sc_hd
read_liberty_header sky130_fd_sc_hd__tt_025C_1v80.lib
set_corner tt_025C_1v80 -process tt -temp 25 \
    -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.8 VPWRIN 1.8}
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]

# the fixed sample that CI builds again from an empty cache; lpflow_isobufsrc_8 is left out because
# its second refinement pass alone outlasts the rest of the library on two cores
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
    sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2}
set sample_library [file join $root build lib tt_025C_1v80 soloseed_lpflow__tt_025C_1v80_sample.lib]
if {![info exists sample]} {
    set sample false
}
if {![info exists cells]} {
    set cells [expr {$sample ? $sample_cells : {}}]
}

if {![info exists library]} {
    set library [expr {$sample ? $sample_library : [file join $root build lib tt_025C_1v80 soloseed_lpflow__tt_025C_1v80.lib]}]
}
if {![info exists kit_library]} {
    set kit_library [file join [kit_get lib] sky130_fd_sc_hd__tt_025C_1v80.lib]
}
