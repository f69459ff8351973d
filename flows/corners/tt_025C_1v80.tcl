set_kit sky130A -library sky130_fd_sc_hd
set kit_header sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty_header $kit_header
set_corner tt_025C_1v80 -process tt -temp 25 \
    -rails {VPWR 1.8 VGND 0 VPB 1.8 VNB 0 KAPWR 1.8 LOWLVPWR 1.8 VPWRIN 1.8}
source [file join $root cells sky130_fd_sc_hd lpflow.tcl]
set limits_file [file join $root signoff soloseed.limits.toml]
set library_cells {}

# lpflow_isobufsrc_8 is left out of the sample because its second refinement pass alone outlasts the rest
# of the sample on two cores; the bleeder and the smallest decap carry a cell with no output and one with no
# signal pin through CI
set sample_cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
    sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 sky130_fd_sc_hd__lpflow_inputiso1n_1
    sky130_fd_sc_hd__lpflow_bleeder_1 sky130_fd_sc_hd__lpflow_decapkapwr_3}
source [file join $root flows corners release.tcl]
