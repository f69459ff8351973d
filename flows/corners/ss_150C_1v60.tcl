# the kit's ss models at 150 C, past the models' range, with every rail at 1.6 V and every cell simulated
# from the netlist extracted from its layout; the kit ships no library above 100 C, so its ss_100C_1v60
# header gives the units, thresholds and grids
set_kit sky130A -library sky130_fd_sc_hd
set kit_header sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty_header $kit_header
set_corner ss_150C_1v60 -process ss -temp 150 \
    -rails {VPWR 1.6 VGND 0 VPB 1.6 VNB 0 KAPWR 1.6 LOWLVPWR 1.6 VPWRIN 1.6}
set limits_file [file join $root signoff hot.limits.toml]
set library_cells {}
set sample_cells {sky130_fd_sc_hd__lpflow_inputiso1p_1}
source [file join $root flows corners release_extracted.tcl]
